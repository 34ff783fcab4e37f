rx_channel headroom at Ipheff -150 and +150 uA, offset codes 0110 and 1111

Vdd vdd 0 {vdd}
Iref vdd iref 25u

* load, with the output current sensed by Vout
Rload vdd load 100
Vout load out 0
Cout out 0 1p

* photodiode, Iph into IN
Iph 0 in 0
Cin in 0 1p

* offset code set below, CapBank code 000
Vx0 x0 0 0
Vx1 x1 0 0
Vx2 x2 0 0
Vx3 x3 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

Xdut vdd 0 in out iref x0 x1 x2 x3 c0 c1 c2 rx_channel

* Extraction renumbers the channel's devices, so their @m probes exist only on the schematic. Each
* saturation voltage and branch current is read instead from a replica of the same kit device and size,
* at voltages copied from the channel's labelled nets, so that the replicas draw nothing from the channel.
* Under mismatch each replica has its own draw, not that of the device it stands for.
Ecopy_vdd copy_vdd 0 vdd 0 1
Ecopy_in copy_in 0 in 0 1
Ecopy_out copy_out 0 out 0 1
Ecopy_iref copy_iref 0 iref 0 1
Ecopy_g1 copy_g1 0 xdut.g1 0 1
Ecopy_d1 copy_d1 0 xdut.d1 0 1
Ecopy_na copy_na 0 xdut.na 0 1
Ecopy_nb copy_nb 0 xdut.nb 0 1
Ecopy_tail copy_tail 0 xdut.tail 0 1
Ecopy_sh1 copy_sh1 0 xdut.sh1 0 1
Ecopy_sh2 copy_sh2 0 xdut.sh2 0 1
Ecopy_fs copy_fs 0 xdut.fs 0 1
Ecopy_vbc copy_vbc 0 xdut.vbc 0 1
Ecopy_pb copy_pb 0 xdut.pb 0 1
Ecopy_pbf copy_pbf 0 xdut.pbf 0 1
Ecopy_pbc copy_pbc 0 xdut.pbc 0 1

* replicas, each named after the device of netlist/rx_channel.spice that it stands for and held to its
* sizes by tests/test_headroom_replicas.py
Xreplica_mib copy_in copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=224 L=1 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7 nrd=0.000625 nrs=0.000625 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mtail copy_tail copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.004375 nrs=0.004375 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_m1 copy_d1 copy_g1 copy_in copy_in sky130_fd_pr__nfet_01v8_lvt W=160 L=0.15 nf=16 ad=26.4 as=29.3 pd=165.28 ps=185.86 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mload copy_g1 copy_pb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mps1 copy_sh1 copy_pb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mps2 copy_sh2 copy_pb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.000875 nrs=0.000875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mpc copy_vbc copy_pb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt W=640 L=1 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14 nrd=0.00021875 nrs=0.00021875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mf1 copy_fs copy_pbf copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt W=1300 L=0.7 nf=130 ad=188.5 as=191.4 pd=1337.7 ps=1358.28 nrd=0.0001076923077 nrs=0.0001076923077 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mf2 copy_d1 copy_pbc copy_fs copy_vdd sky130_fd_pr__pfet_01v8_lvt W=900 L=0.35 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 nrd=0.0001555555556 nrs=0.0001555555556 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_om_a1 copy_na copy_d1 0 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=1.1 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0.001166666667 nrs=0.001166666667 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_mcb copy_out copy_vbc copy_nb 0 sky130_fd_pr__nfet_01v8_lvt W=480 L=0.5 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86 nrd=0.0002916666667 nrs=0.0002916666667 sa=0 sb=0 sd=0 mult=1 m=1

* One unit of each offset bit in series with its switch, switched on. The node between them lies inside
* the offset sink and is no labelled net, so each branch finds its own, at the unit's current.
Xreplica_off_u0_1 offset0 copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_s0_1 copy_in copy_vdd offset0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_u1_1 offset1 copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_s1_1 copy_in copy_vdd offset1 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_u2_1 offset2 copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_s2_1 copy_in copy_vdd offset2 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_u3_1 offset3 copy_iref 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.00875 nrs=0.00875 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_off_s3_1 copy_in copy_vdd offset3 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.028 nrs=0.028 sa=0 sb=0 sd=0 mult=1 m=1

.control
* dc gain at code 0000 about Iph = 0
alter iph dc = -5u
op
set below = $curplot
alter iph dc = 5u
op
set above = $curplot
alter iph dc = 0
op
set zero = $curplot

* A vector made by let belongs to the plot of the last op and is not found after the
* next one, so the values that later runs use are kept in the const plot.
setplot const
let gain = ({$above}.i(vout) - {$below}.i(vout)) / 10u
let iout_zero = {$zero}.i(vout)
let high = {$zero}.v(vdd)

alter vx1 dc = high
alter vx2 dc = high
foreach code 6 15
  if $code = 15
    alter vx0 dc = high
    alter vx3 dc = high
    set bits = ( 0 1 2 3 )
  else
    set bits = ( 1 2 )
  end

  * Iphoff of the code, measured with Iph at its nominal value, because with Iph = 0
  * code 1111 would put Ipheff at -375 uA, far outside the operating range.
  setplot const
  let nominal = $code * 25u
  alter iph dc = nominal
  op
  set coded = $curplot
  setplot const
  let iphoff = nominal - ({$coded}.i(vout) - iout_zero) / gain
  echo "iphoff_c$code = $&iphoff"

  * both ends of the operating range
  foreach ipheff -150 150
    if $ipheff < 0
      set side = m150
    else
      set side = p150
    end
    set point = "{$side}_c{$code}"
    let current = iphoff + $ipheff * 1u
    alter iph dc = current
    op

    let value = v(vdd)
    echo "vdd_$point = $&value"
    let value = v(in)
    echo "vin_$point = $&value"
    let value = v(out)
    echo "vout_$point = $&value"
    foreach node g1 d1 na nb tail sh1 sh2 fs vbc
      let value = v(xdut.$node)
      echo "v{$node}_$point = $&value"
    end

    * output current and the replicas' branch currents for the operating-point report; no margin reads them
    let value = i(vout)
    echo "iout_$point = $&value"
    let value = @m.xreplica_m1.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_m1_$point = $&value"
    let value = @m.xreplica_om_a1.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_mirror_$point = $&value"
    let value = @m.xreplica_mf1.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "id_fold_$point = $&value"
    let value = @m.xreplica_mib.msky130_fd_pr__nfet_01v8[id]
    echo "id_bias_$point = $&value"
    let value = @m.xreplica_mtail.msky130_fd_pr__nfet_01v8[id]
    echo "id_tail_$point = $&value"

    let value = @m.xreplica_mib.msky130_fd_pr__nfet_01v8[vdsat]
    echo "vdsat_mib_$point = $&value"
    let value = @m.xreplica_mtail.msky130_fd_pr__nfet_01v8[vdsat]
    echo "vdsat_mtail_$point = $&value"
    let value = @m.xreplica_mcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo "vdsat_mcb_$point = $&value"
    let value = @m.xreplica_mload.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mload_$point = $&value"
    let value = @m.xreplica_mf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mf1_$point = $&value"
    let value = @m.xreplica_mf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mf2_$point = $&value"
    let value = @m.xreplica_mps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mps1_$point = $&value"
    let value = @m.xreplica_mps2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mps2_$point = $&value"
    let value = @m.xreplica_om_a1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo "vdsat_ma_$point = $&value"
    let value = @m.xreplica_mpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mpc_$point = $&value"

    * the replica branch of each switched-on bit
    foreach bit $bits
      let value = @m.xreplica_off_u{$bit}_1.msky130_fd_pr__nfet_01v8[vdsat]
      echo "vdsat_u{$bit}_$point = $&value"
      let value = @m.xreplica_off_s{$bit}_1.msky130_fd_pr__nfet_01v8_lvt[vds]
      echo "vds_ms{$bit}_$point = $&value"
    end
  end
end
.endc

.end
