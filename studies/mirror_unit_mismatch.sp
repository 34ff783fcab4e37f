output mirror unit, 1:4 mirrors side by side

* The kit draws its mismatch term once for each instance of its device subcircuit, so each
* mirror in samples.spice is one sample, and one model load serves them all.
.include corner.spice
.include case.spice

.subckt unit d g s b
xm d g s b sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
.ends

* A unit fed by V(drive) as a current, 1 A for 1 V, so that one source feeds every mirror.
* The gate loop holds the A drain within a microvolt of the B drains.
.subckt mirror drive drain
gin 0 a drive 0 1
egate gate 0 a drain 1e6
xa a gate 0 0 unit
vb1 drain b1 0
xb1 b1 gate 0 0 unit
vb2 drain b2 0
xb2 b2 gate 0 0 unit
vb3 drain b3 0
xb3 b3 gate 0 0 unit
vb4 drain b4 0
xb4 b4 gate 0 0 unit
.ends

vdrive drive 0 dc {i_in} ac 1
vdrain drain 0 {v_drain}
.include samples.spice

.control
op
print all

* first mirror's A unit, for the operating point of the nominal run
let a_vgs = v(xmirror0.gate)
let a_vds = v(xmirror0.a)
let a_vth = @m.xmirror0.xa.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let a_vdsat = @m.xmirror0.xa.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let a_gm = @m.xmirror0.xa.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
print a_vgs a_vds a_vth a_vdsat a_gm

* With 1 A of signal into each A unit, the B currents are the incremental ratio, and the current
* that the gate loop drives into the first mirror's gate gives its five units' capacitance.
ac lin 1 1k 1k
print all
.endc
.end
