rx_channel headroom from the channel devices' own @m probes, at Ipheff -150 and +150 uA, offset codes 0110 and 1111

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

    * branch currents for the operating-point report; no margin reads them
    let value = i(vout)
    echo "iout_$point = $&value"
    let value = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_m1_$point = $&value"
    let value = @m.xdut.xom_a1.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "id_mirror_$point = $&value"
    let value = @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "id_fold_$point = $&value"
    let value = @m.xdut.xmib.msky130_fd_pr__nfet_01v8[id]
    echo "id_bias_$point = $&value"
    let value = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id]
    echo "id_tail_$point = $&value"

    let value = @m.xdut.xmib.msky130_fd_pr__nfet_01v8[vdsat]
    echo "vdsat_mib_$point = $&value"
    let value = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
    echo "vdsat_mtail_$point = $&value"
    let value = @m.xdut.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo "vdsat_mcb_$point = $&value"
    let value = @m.xdut.xmload.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mload_$point = $&value"
    let value = @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mf1_$point = $&value"
    let value = @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mf2_$point = $&value"
    let value = @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]
    echo "vds_mf2_$point = $&value"
    let value = @m.xdut.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mps1_$point = $&value"
    let value = @m.xdut.xmps2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mps2_$point = $&value"
    let value = @m.xdut.xom_a1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo "vdsat_ma_$point = $&value"
    let value = @m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    echo "vdsat_mpc_$point = $&value"

    * one unit of each switched-on bit, and its switch
    foreach bit $bits
      let value = @m.xdut.xoff_u{$bit}_1.msky130_fd_pr__nfet_01v8[vdsat]
      echo "vdsat_u{$bit}_$point = $&value"
      let value = @m.xdut.xoff_s{$bit}_1.msky130_fd_pr__nfet_01v8_lvt[vds]
      echo "vds_ms{$bit}_$point = $&value"
    end
  end
end
.endc

.end
