booster tail node, pfet follower into one nfet pair device

* VIN stands for IN or VRI. Each follower drives one pair device whose tail
* is an ideal sink, so the tail voltage may go below ground and still be read.
.include corner.spice
.include case.spice

vsupply vdd 0 {vdd}
vin in 0 {v_in}
vpair pair_drain 0 {v_pair_drain}

* follower in its own n-well, body on source
ifollow vdd shifted {i_follow}
xfollow 0 in shifted shifted sky130_fd_pr__pfet_01v8_lvt w={w_follow} l={l_follow} nf=1
xpair pair_drain shifted tail 0 sky130_fd_pr__nfet_01v8_lvt w={w_pair} l={l_pair} nf=1
itail tail 0 {i_pair}

* follower with its n-well on vdd
ifollow_well vdd shifted_well {i_follow}
xfollow_well 0 in shifted_well vdd sky130_fd_pr__pfet_01v8_lvt w={w_follow} l={l_follow} nf=1
xpair_well pair_drain shifted_well tail_well 0 sky130_fd_pr__nfet_01v8_lvt w={w_pair} l={l_pair} nf=1
itail_well tail_well 0 {i_pair}

.control
op
let vsg = v(shifted) - v(in)
let vgs = v(shifted) - v(tail)
let tail_voltage = v(tail)
let room = v(vdd) - v(shifted)
let vsg_well = v(shifted_well) - v(in)
let vgs_well = v(shifted_well) - v(tail_well)
let tail_voltage_well = v(tail_well)
let room_well = v(vdd) - v(shifted_well)
print vsg vgs tail_voltage room vsg_well vgs_well tail_voltage_well room_well
.endc
.end
