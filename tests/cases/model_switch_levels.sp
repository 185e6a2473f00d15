* Pin levels as bench modeswitch defaults them, read back as one number: wide + 2 mid + 4 wide_to + 8 mid_to, plus 16 on the model
.param behavioural=0
.param mid=0
.param wide_to={1-wide}
.param mid_to={mid}
.if (behavioural == 1)
vlevel out 0 {16 + wide + 2*mid + 4*wide_to + 8*mid_to}
.else
vlevel out 0 {wide + 2*mid + 4*wide_to + 8*mid_to}
.endif
rload out 0 1k
.control
op
print v(out)
.endc
.end
