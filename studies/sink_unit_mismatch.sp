offset sink unit, 100 mismatch samples side by side

* The kit draws its mismatch term once for each subcircuit instance, so one
* operating point of 100 instances gives 100 samples with one model load.
.include corner.spice
.include case.spice

.subckt sensed drain gate
vsense drain inner 0
xunit inner gate 0 0 sink_device
.ends

.subckt ten drain gate
x0 drain gate sensed
x1 drain gate sensed
x2 drain gate sensed
x3 drain gate sensed
x4 drain gate sensed
x5 drain gate sensed
x6 drain gate sensed
x7 drain gate sensed
x8 drain gate sensed
x9 drain gate sensed
.ends

vdrain drain 0 {v_drain}
vgate gate 0 {v_gate}
x0 drain gate ten
x1 drain gate ten
x2 drain gate ten
x3 drain gate ten
x4 drain gate ten
x5 drain gate ten
x6 drain gate ten
x7 drain gate ten
x8 drain gate ten
x9 drain gate ten

.control
op
print all
.endc
.end
