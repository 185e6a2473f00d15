# LEF abstract of the macro. The pin shapes of its GDS come in as ports, which get their use
# and direction here; everything else is hidden under obstructions.
crashbackups stop
drc off
gds readonly true
gds read build/layout/adavir_tia.gds
load adavir_tia
select top cell

set pins {
    vdd  inout  power
    vss  inout  ground
    iref input  signal
    wide input  signal
    mid  input  signal
    inp  inout  signal
    inn  inout  signal
    outp output signal
    outn output signal
}
foreach {name direction use} $pins {
    if {[catch {port $name use $use; port $name class $direction} message]} {
        puts stderr "error: pin $name: $message"
        exit 1
    }
}

cd build/layout
lef write adavir_tia.lef -hide
quit -noprompt
