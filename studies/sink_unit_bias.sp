offset sink unit, nominal bias point
.include corner.spice
.include case.spice

* hold the drain and servo the gate
vsupply supply 0 1.8
iunit supply drain {i_unit}
vtarget target 0 {v_drain}
egate gate 0 drain target 1000
xunit drain gate 0 0 sink_device

.control
op
print v(gate) v(drain)
show all : id gm vdsat vth
.endc
.end
