# rx_channel operating point

rx_channel is composed in `channel/rx_channel.py`. A common-gate input device M1 takes the photocurrent at IN, and a booster drives its gate G1 so that IN stays at the reference voltage VRI. A cascoded PMOS source folds the signal at D1 into the 1:4 output mirror, whose A and B drains are held together by low-voltage cascodes. The input bias sink, the 4-bit offset sink, the CapBank on G1 and all bias currents are inside the channel, fed from the 25 µA at IREF.

The booster differs from the plan in one respect. Its NMOS pair is driven by NMOS diodes stacked on IN and on VRI rather than by PMOS followers. Each diode carries 25 µA at the pair's current density, so the pair's tail sits at VRI at every corner. With PMOS followers the tail fell below ground at ff and 100 °C (design review, case S2).

## Devices

| Stage | Devices | Size (W/L in µm) | Current at tt |
|---|---|---|---|
| input device M1 | XM1, nfet_01v8_lvt, body on IN | 160/0.15, 16 fingers | 162 to 461 µA |
| input bias sink | XMIB, nfet_01v8, 14 bias units | 224/1 | 335 µA |
| offset sink | 15 units of XMREF's size in a UnitArray, switched by XMS0 to XMS3 | 16/1 a unit, switches 5·2^k/0.15 | 23.9 µA a unit |
| level shifts | XMSH1 on IN, XMSH2 on VRI, fed by XMPS1 and XMPS2 | 20/0.5, sources 160/1 | 25 µA |
| reference VRI | XRRI, res_xhigh_po_0p35 | L = 1.7 | 25 µA |
| booster pair | XMP1 (load XMLOAD on G1), XMP2, tail XMTAIL | 20/0.5, load 160/1, tail 32/1 | 24 µA each, tail 48 µA |
| CapBank | 1, 2 and 4 MIM units of 7 × 7 µm, switches of 4/0.15 each | about 100 fF a unit | none |
| fold source | XMF1, XMF2 cascode, diode XMFD, cascode bias XMCD | 1300/0.7, 600/0.35, 100/0.7, 23/1.5 | 690 µA |
| output mirror | A and B units of a Mirror, cascodes XMCA and XMCB | 80/0.5 a unit, cascodes 80/0.5 and 320/0.5 | 231 to 527 µA into A |
| cascode bias | XMCR on XRRC (L = 2.0), fed by XMPC | 10/0.5 | 25 µA |

Every pfet has L of at least 0.35 µm, and the channel holds no ideal element. Currents are from the tt point of the headroom run below.

## Operating point

The benches set the offset code to 0110 and the CapBank code to 100 (`CAPBANK_CODE`). Iph is the measured Iphoff plus the wanted Ipheff. The figures below are from `signoff sim signoff/channel.toml headroom --schematic`, at tt, 20 °C and 1.2 V, where Iphoff measured 143.3 µA at code 0110 and 358.3 µA at code 1111.

| Node or branch | Ipheff -150 µA | Ipheff +150 µA |
|---|---|---|
| IN | 0.292 V | 0.294 V |
| G1 | 0.914 V | 0.863 V |
| D1 | 0.601 V | 0.663 V |
| A drain (NA) | 0.314 V | 0.264 V |
| B drain (NB) | 0.320 V | 0.269 V |
| OUT | 1.108 V | 0.989 V |
| booster tail | 0.292 V | 0.293 V |
| M1 current | 461 µA | 162 µA |
| mirror input (A unit) | 231 µA | 527 µA |
| fold source | 692 µA | 689 µA |
| output current | 0.925 mA | 2.114 mA |

M1 and the mirror input never run under 150 µA, as design review R4 requires. The fold source carries about 690 µA rather than 600 µA, because the PMOS diode that sets it sees a larger drain voltage than XMF1. The input bias sink is set to 14 units so that M1 keeps 150 µA at Ipheff = +150 µA with the 25 µA of the level shift flowing into IN.

## Headroom

Each margin is the least over Ipheff of -150 and +150 µA at offset codes 0110 and 1111 in one run, and the table gives the least over the 18 points. The figures are from `signoff sim signoff/channel.toml headroom --schematic` over the three locked corners at 20 and 100 °C and 1.08, 1.2 and 1.32 V. The bench's post script names the operating point where each margin is least.

| Row | Requirement | Smallest margin | Point | Operating point |
|---|---|---|---|---|
| headroom_in | IN 0.1 V above the sinks' saturation voltage | 24.9 mV | ff, 100 °C, 1.08 V | -150 µA, code 1111 |
| headroom_g1 | G1 below VDD less the booster load's saturation voltage | 49.4 mV | ss, 100 °C, 1.08 V | -150 µA, code 0110 |
| headroom_m1 | M1 drain-source voltage over 0.15 V | 92.2 mV | ss, 100 °C, 1.32 V | -150 µA, code 0110 |
| headroom_fold | fold source above its two saturation voltages | 103.8 mV | ff, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_drains | A and B drains within 20 mV | 10.2 mV | ss, 100 °C, 1.32 V | -150 µA, code 0110 |
| headroom_out | OUT 0.2 V above the B cascode's saturation | 231.4 mV | tt, 100 °C, 1.08 V | +150 µA, code 0110 |
| headroom_tail | booster tail source saturated | 139.9 mV | ff, 100 °C, 1.08 V | -150 µA, code 0110 |
| headroom_shift | level-shift sources saturated | 85.6 mV | ss, 100 °C, 1.08 V | -150 µA, code 0110 |

## Gain, bandwidth and settling

The figures are from the whole `signoff run signoff/channel.toml` of `make test`, judged on the schematic at the 18 points.

| Row | Limit | Worst value | Point |
|---|---|---|---|
| gain_ac | 3.8 to 4.2 A/A | 3.918 A/A | ss, 100 °C, 1.08 V |
| gain_step | 3.8 to 4.2 A/A | 3.915 A/A | ss, 100 °C, 1.08 V |
| bandwidth | at least 80 MHz | 214.4 MHz | ff, 100 °C, 1.08 V |
| settling | at most 15 ns | 8.44 ns | ss, 100 °C, 1.08 V |
| settling_code15 | at most 15 ns | 11.23 ns | ff, 100 °C, 1.08 V |

At the worst point the falling edge is the slower one, as design review R5 expects, because the band of ±1 % of the lower end value is narrower.

## CapBank code

`CAPBANK_CODE` in `channel/rx_channel.py` is the code with the shortest settling at the 1.0 pF diode. `studies/capbank_code.sh` runs the step bench on the schematic at the 18 points for each code, and the table gives the worst settling of each code with its point.

| C0 C1 C2 | Worst settling | Point |
|---|---|---|
| 0 0 0 | 10.25 ns | ff, 100 °C, 1.08 V |
| 1 0 0 | 8.44 ns | ss, 100 °C, 1.08 V |
| 0 1 0 | 9.48 ns | ss, 100 °C, 1.08 V |
| 1 1 0 | 10.72 ns | ss, 100 °C, 1.08 V |
| 0 0 1 | 11.79 ns | ss, 100 °C, 1.08 V |
| 1 0 1 | 12.71 ns | ss, 100 °C, 1.08 V |
| 0 1 1 | 13.52 ns | ss, 100 °C, 1.08 V |
| 1 1 1 | 14.24 ns | ss, 100 °C, 1.08 V |

Settling grows with every code above 100, so the larger codes are left for the larger diode capacitances that the CapBank study will cover.
