* Two-branch deck: 1 mA into 1 kOhm on the transistors, 2 mA on the model
.param behavioural=0
.if (behavioural == 1)
imodel 0 out dc 2m
.else
itransistors 0 out dc 1m
.endif
rload out 0 1k
.control
op
print v(out)
.endc
.end
