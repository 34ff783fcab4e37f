rx_channel fold cascode XMF2 at Ipheff +150 uA and offset code 0110

Vdd vdd 0 {vdd}
Iref vdd iref 25u

* load, with the output current sensed by Vout
Rload vdd load 100
Vout load out 0

* photocurrent into IN, iph = Iphoff + 150 uA as the test gives it
Iph 0 in {iph}

* offset code 0110 and CapBank code 000, as in benches/headroom.sp
Vx0 x0 0 0
Vx1 x1 0 {vdd}
Vx2 x2 0 {vdd}
Vx3 x3 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

Xdut vdd 0 in out iref x0 x1 x2 x3 c0 c1 c2 rx_channel

.control
op
let value = @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]
echo "vds_mf2 = $&value"
let value = @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "vdsat_mf2 = $&value"
.endc

.end
