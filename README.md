# reversebiascells

reversebiascells is a Python library of matched analog primitives for the SKY130 process and the receiver channel that proves them. A primitive is one geometry object. The Magic layout script, the xschem schematic and symbol and the SPICE netlist are all written from that object, so every view reads the same finger order.

The first cell is `mirror_1x4`, the channel's 1:4 NMOS output mirror. It holds one A unit and four B units of nfet_01v8_lvt (finger width 2 µm, length 0.5 µm) in the row D B B A B B D, with one dummy at each end, inside a closed ptap guard ring.

```python
from reversebiascells import Mirror, GuardRing
m = Mirror('nfet_01v8_lvt', w=2.0, l=0.5, ratio='1:4', pattern='ABBA', dummies=1)
ring = GuardRing(around=[m], tap='ptap')
m.write_magic('lay/mirror_1x4.tcl'); m.write_xschem('sch/mirror_1x4.sch')
```

## Primitives

| Primitive | Call | Units |
|---|---|---|
| Mirror | `Mirror(device, w, l, ratio='1:4', pattern='ABBA', dummies=1, nf=1)` | groups A and B in the ratio, `dummies` dummy units at each row end |
| SwitchedArray | `SwitchedArray(array, switch, output='IN', bias='BIAS')` | the units of a UnitArray with their gates on `bias`, and for each unit of bit k one switch unit from its drain, the inner net Uk, to `output`, gated by Xk |
| CapBank | `CapBank('cap_mim_m3_1', unit_fF=100, bits=3, switch=None, dummies=1)` | 2^bits - 1 MIM units in binary groups on TOP, each unit with its own NMOS switch to VSS, `dummies` rings of dummy units around the array |
| DeviceRow | `DeviceRow([(name, unit, drain, gate, source, body), ...], ports=None)` | unmatched MOS devices of one polarity side by side in one well, each body on the rail, each net on a metal 1 bus above the row with its pin right of the row |
| GuardRing | `GuardRing(around=[m], tap='ptap', name='ring')` | one closed, named ring of tap diffusion, local interconnect and metal 1 on the rail of the objects inside |

`w` is the width of one finger. A unit of `nf` fingers is drawn by Magic's generator with the finger width and written to SPICE and xschem with W = nf · w.

Every MOS instance in the SPICE netlist and the schematic also carries the drain and source areas and perimeters of its fingers (ad, as, pd and ps, in µm² and µm), so that a simulation of the schematic includes the junction capacitance. `Unit.diffusion` computes them as Magic's generator draws the unit, with one diffusion stripe at each end of the row and one between each two gates, each as wide as the finger. The layout straps the end stripes of an even finger count to the source. A stripe's perimeter runs all the way round it, gate edges included, as Magic extracts it.

| Fingers and gate length | End stripe | Stripe between two gates |
|---|---|---|
| one finger, or L of at least 0.185 µm | 0.29 µm | 0.29 µm |
| two or more fingers with L under 0.185 µm | 0.29 µm + (0.095 µm − L/2) | 0.29 µm + 2 · (0.095 µm − L/2) |

Short gates in several fingers are drawn at the finger pitch of a 0.185 µm gate, whose half Magic rounds to 0.095 µm. Magic's extraction writes no nrd, nrs, sa, sb or sd, so the netlists give each the value that the kit's model takes when it is left out, 0.14 µm / W for nrd and nrs and zero for the rest.

A Mirror of nfet devices has its sources, bodies and dummies on VSS and the ports IN, OUT and VSS. A Mirror of pfet devices has them on VDD and the ports IN, OUT and VDD.

A ring's tap sets its net, as the table shows. The n-well of an `ntap` ring covers the ring and everything inside it, so the PMOS units and the ring share one well. A ring whose tap does not suit the units or the rail of an object inside it raises ValueError.

| Tap | Net | Tap diffusion in Magic | Goes around |
|---|---|---|---|
| `ptap` | VSS | psubdiff with psubdiffcont | NMOS units on VSS |
| `ntap` | VDD | nsubdiff with nsubdiffcont, inside nwell | PMOS units on VDD |

Pattern `ABBA` places the groups mirror-symmetrically in one row, so their centroids coincide. When both counts of the ratio are odd no such row exists, and each group is placed twice (1:1 becomes A B B A). Pattern `ABAB` interleaves the groups evenly and raises ValueError when their centroids do not coincide. A device that is not in the kit, a size under the kit's minimum, a MOS width or length that is not a whole multiple of 10 nm (a unit is drawn about its centre on the 5 nm grid), a negative dummy count or a missing `PDK_ROOT` raises an error before any view is written.

A SwitchedArray is drawn as the UnitArray's row with its switch units in a row of their own, right of the last dummy. Each switch's source is strapped up to the drain bus of its bit, which runs on over the switches, its drain up to the output bus above the drain buses, and its gate down across the rail to the bus of its bit below the rail. A switch unit has one finger, because Magic's generator staggers the gate contacts of several fingers shorter than 0.26 µm. A switch of the other polarity or of more than one finger, an array that is not a UnitArray, and an output or bias name equal to another net of the cell raise ValueError.

A CapBank's MIM units are squares of `unit_fF`, or `w` by `l`. Without `switch`, each unit gets one nfet_01v8_lvt at L = 0.15 µm with 0.07 µm of width per fF of the unit, at least 1 µm wide and in fingers of at most 5 µm, so a 100 fF unit has 7 µm in two fingers. Bit k then has 2^k units and 2^k switches in parallel, and every bit has the bottom-plate pole of one unit, 1/(2π Ron C).

The table gives that pole at the worst point for the switch, the ss corner with high MIM capacitance at 100 °C and 1.08 V on the gate, from the run of `tests/test_capbank_switch.py`. The pole is lowest for the largest unit whose switch stays at the 1 µm floor, because a smaller unit has the same switch and a larger one a wider switch.

| Unit | Default switch | Ron | C at that point | Pole |
|---|---|---|---|---|
| 9.245 fF, the kit's smallest | 1 µm | 2344 Ω | 11.2 fF | 6.0 GHz |
| 14.28 fF, the largest at the 1 µm floor | 1 µm | 2344 Ω | 17.1 fF | 4.0 GHz |
| 100 fF | 7 µm in two fingers | 289 Ω | 114.5 fF | 4.8 GHz |
| 1818.045 fF, the kit's largest | 127.4 µm in 26 fingers | 15.3 Ω | 2040 fF | 5.1 GHz |

A CapBank on a device that is not a MIM capacitor of the kit, a `unit_fF` outside the kit's MIM units, fewer than one bit or a PMOS switch raises an error before any view is written.

A CapBank is drawn with one ring of dummy units around a single row of active units. Magic's generator draws each MIM unit with its bottom plate on metal 3, which reaches out to the right to its own contact column, and its top plate on metal 4. The top plates of the active units go up to a metal 4 bus in the gap above their row. Each bottom plate bends into the gap at its right and runs down that gap on metal 3, past the bottom row of dummies, to a metal 1 bus of its bit under the array. Nothing else of the cell runs over a unit. Each dummy has its top plate joined to its bottom plate on metal 4 and tied to a metal 4 frame around the array, which stacked vias join to the VSS rail under the bottom row. Under the rail lie the bottom-plate buses, the switch row and one gate bus for each bit. Each switch's drain goes up to the bus of its bit, its source up across the buses to the rail, and its gate down to the bus of its gate, as in a SwitchedArray. Magic's full rules keep metal 3 1.34 µm from any cap that it does not surround (capm.11). That clearance of the bottom-plate wires sets the gaps between the units, so 7 × 7 µm units sit 11 µm apart in x and 9.2 µm in y. A CapBank whose switch has more than one finger, that has other than one ring of dummies, or whose unit sides are not whole multiples of 10 nm raises ValueError when it is drawn.

## Cell mirror_1x4

| Port | Connects |
|---|---|
| IN | A drain and all gates |
| OUT | B drains |
| VSS | sources, dummies and the guard ring |

## Cell dac4

`dac4` is the channel's offset sink, built in `channel/rx_channel.py` and added whole to `rx_channel` with the prefix `off_`. It holds 15 nfet_01v8 bias units of 16/1 µm, each two fingers of 8 µm, in one common-centroid row with a dummy at each end, and bit k has 2^k of them. Every unit has its own nfet_01v8_lvt switch unit of 5/0.15 µm, so the switches of bits 0 to 3 are 5, 10, 20 and 40 µm wide. A ptap guard ring goes around the array and the switches.

| Port | Connects |
|---|---|
| IN | switch drains |
| BIAS | gates of the bias units |
| X0 to X3 | switch gates of bits 0 to 3 |
| VSS | sources, bodies, dummies and the guard ring |

The drains of bit k's units and the sources of its switches meet on the inner net Uk. The layout labels U0 to U3 with these names without making them ports, so that the extraction and the layout check name them. The layout check judges the centroids of the four bit groups, the dummies at both ends of the array's row and the ring around every device, switches included. The switch row needs no dummies.

## Cell capbank3

`capbank3` is the channel's CapBank, built in `channel/rx_channel.py` and added whole to `rx_channel` with the prefix `cb_`. It holds 27 MIM units of 7 × 7 µm in three rows of nine. The middle row reads D 2 1 2 0 2 1 2 D by bit, so bit k has 2^k units of about 102 fF, and the other 20 units are dummies with both plates on VSS. Every active unit has its own nfet_01v8_lvt switch of 4/0.15 µm in the row under the array, so the switches of bits 0 to 2 are 4, 8 and 16 µm wide. A ptap guard ring goes around the array and the switches, and the cell measures 103.1 by 40.4 µm over the ring.

| Port | Layer | Connects |
|---|---|---|
| TOP | metal 3 | top plates of the active units |
| C0 to C2 | metal 1 | switch gates of bits 0 to 2 |
| VSS | metal 1 | switch sources and bodies, both plates of the dummies, and the guard ring |

The top plates' metal 4 bus leaves the frame through a gap in its left side and comes down to metal 3 through one via3 outside it, where the TOP pin lies, because the router reaches metal 3 at most. No route of a cell that holds the CapBank then needs to cross the array. The bottom plates of bit k's units and the drains of its switches meet on the inner net BOTk, which the layout labels on metal 1 without making it a port. The layout check judges the centroids of the three bit groups, the dummies on all four sides of the array and the ring around every device, switches included.

## Cell rx_input

`rx_input` is the channel's input block, a Composite built in `channel/rx_channel.py` from the same units as rx_channel. It holds the input device M1 (nfet_01v8_lvt, 16 fingers of 10/0.15 µm) in its deep n-well tub with its body on IN, the input bias sink XMIB, the offset sink dac4 and the level shift XMSH1. Its floorplan puts dac4 between a code channel below it, which carries X0 to X3, and an input channel above it, which carries the other nets, with M1, XMIB and XMSH1 above the input channel. M1's IN pin lies over dac4's, so that IN's track stays short. The cell measures 116.3 by 45.3 µm.

| Port | Connects |
|---|---|
| IN | M1's source and body, XMIB's drain, dac4's IN and XMSH1's source |
| G1, D1 | M1's gate and drain |
| VSH | XMSH1's drain and gate |
| BIAS | gates of XMIB and of dac4's units |
| X0 to X3 | dac4's code |
| VDD | the n-well ring of M1's tub |
| VSS | sources and taps of XMIB and dac4, and XMSH1's body |

The layout check on rx_input judges the centroids of dac4's bit groups, and dac4's dummies and ring, which it names by dac4's subcell, rx_input_off.

## Cell rx_output

`rx_output` is the channel's output block, a Composite built in `channel/rx_channel.py` from the same units as rx_channel. It holds the output mirror, the cascodes XMCA on its A unit and XMCB on its B units, and the cascode bias XMCR on its triode step XMCU. The mirror is a 1:4 Mirror of nfet_01v8_lvt units of eight 15/1.1 µm fingers in the order D B B A B B D, with its gates on D1 and no diode, in a ptap ring. XMCA is 120/0.5 µm in 8 fingers, XMCB 480/0.5 µm in 32, XMCR 40/0.5 µm in 4 and XMCU 5.4/1.1 µm. The mirror lies under one routing channel and the four single devices lie above it, with XMCB and XMCA on either side of the mirror's pins, so that D1, NA and NB cross the channel almost straight. The cell measures 87.5 by 50.0 µm.

| Port | Connects |
|---|---|
| D1 | XMCA's drain and the mirror's gates |
| OUT | XMCB's drain |
| VBC | gates of XMCA, XMCB and XMCU, and XMCR's drain and gate |
| VSS | the mirror's sources, dummies and ring, XMCU's source, and every body |

The inner nets NA (the A drain and XMCA's source), NB (the B drains and XMCB's source) and NRC (XMCR's source and XMCU's drain) are labelled on their tracks. The routes are sized for 2.2 mA on OUT and NB, 0.7 mA on D1 and NA and 3.0 mA on VSS. The wire from the mirror's rail takes 2.9 mA of VSS, and the wires from the bodies of XMCA, XMCB and XMCR are sized for no current.

The mirror is drawn with `source_strap=True`, which lays a metal 3 strap over its row and joins every source stripe to it by via columns along the stripe. The router's VSS wire from the mirror's rail rises through the strap to the channel, so all units reach VSS through the strap near the A unit. `python3 -m channel.source_drops` extracts the built cell with the resistance of every net, sinks 0.55 mA shared among the A unit's fingers and 2.2 mA among the B units' fingers, and prints the mean source voltage of each side. The sides must differ by less than 0.3 mV.

The table gives `python3 -m channel.source_drops rx_output` at commit e68693b, and the same measurement at commit 6d0a328 on its test copy `rx_output_unstrapped` from `tests/cases/output_layouts.py`, drawn without the strap. The command flattens the cell with the top cell's labels alone. Before commit 6d0a328 it kept every block's own VSS label, which joined each block's pin to the port with no resistance, and it read 0.077 mV and 4.22 mV.

| Mirror source | B side above A side |
|---|---|
| metal 1 rail alone | 2.92 mV |
| with the metal 3 strap | 0.037 mV |

`python3 -m channel.source_drops rx_channel` reads the output mirror of the drawn channel the same way, and `python3 -m channel.source_drops --bias` prints the source drop of each of the channel's bias devices above VSS's label with its difference from the reference diode's (rx_channel operating point, section Layout).

The layout check on rx_output judges the centroids of the mirror's groups, om_A and om_B, the dummies at both ends of the mirror's row and the mirror's ring. It names the dummies and the ring by the mirror's subcell, rx_output_om.

## Channel rx_channel

`rx_channel` is one receiver channel, composed in `channel/rx_channel.py` from the library's primitives and single kit devices. It converts the photocurrent into IN into an output current four times larger, sunk at OUT from a 100 Ω load. A regulated cascode holds IN at a reference voltage, a cascoded PMOS source folds the signal into the 1:4 output mirror, and a 4-bit offset sink and a 3-bit CapBank on the input loop complete it. The channel is laid out whole as one Magic cell from the same Composite, on the floorplan of `channel_floorplan()` (rx_channel operating point, section Layout). Its offset sink dac4, its CapBank capbank3, its fold source fold_source and its output mirror are parts of it with their own subcells and rings, and rx_input and rx_output are cells of their own built from the same units. signoff judges the channel's layout in DRC, LVS and extraction in `signoff/rx_channel_layout.toml`, and its rows on the schematic in `signoff/channel.toml` (section Sign-off).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V ± 10 %, and ground |
| IN | input | photodiode anode; the photocurrent flows into IN |
| OUT | output | sinks the output current from the load |
| IREF | input | 25 µA reference, sunk by the channel |
| X0 to X3 | input | offset sink code, Iphoff = (X0 + 2·X1 + 4·X2 + 8·X3) · 25 µA |
| C0 to C2 | input | CapBank code on the input loop |

`python -m channel views` writes its schematic, symbol, netlist and Magic script, and `make views` writes those of every cell.

VSS is routed in three branches that meet only beside VSS's label, so that the output current's return and the bias sinks share as little metal as the router allows (design review, T2).

| Branch | Blocks | Tracks |
|---|---|---|
| VSS_OUT | the output mirror | 3, for 2.9 mA |
| VSS_BIAS | XMREF, XMIB, dac4, XMTAIL, XMNB, XMNF, XMNC, XMRS, XMCU | 16, for the drop between the reference diode and its copies |
| VSS_BODY | the bodies of XMSH1, XMRU, XMP1, XMP2, XMCA, XMCB, XMCR and capbank3 | 1 |

`Composite.tracks(name, count)` sets a route's least count of tracks where its drop and not its current sets its width.

## Cell fold_source

`fold_source` is the channel's fold source, a DeviceRow built by `fold_source()` in `channel/rx_channel.py` and drawn in an ntap ring on VDD. From the left it holds the diode XFD that sets the fold current, the source XF1, the cascode XF2 and the cascode's bias diode XCD, all pfet_01v8_lvt. FS, between XF1 and XF2, is an inner net. rx_channel adds the cell whole with the prefix M, which names its devices XMFD, XMF1, XMF2 and XMCD there. The layout check judges its ring only, as a row holds no matched group.

| Port | Connects |
|---|---|
| D1 | XF2's drain |
| PBF | gates of XFD and XF1, and XFD's drain |
| PBC | gates of XF2 and XCD, and XCD's drain |
| VDD | sources of XFD, XF1 and XCD, and the n-well with its ring |

## Composite layout

A Composite is laid out from a floorplan in its source. `outline(width_nm, height_nm)` sets the cell's outline, `place(name, x_nm, y_nm)` puts a part (by its prefix) or a single device (by its name) with the lower-left corner of its box on a point of the 5 nm grid, and `channel(y_nm, height_nm)` reserves a horizontal band of the outline for routing. A composite without an outline is not drawn.

| Block | Drawn as |
|---|---|
| part | a subcell from the part's own writer, with its ring |
| MOS device on its rail | a cell of its own, `guard 0`, its fingers strapped to a drain bus, a source bus and gate bars, with a tap strap on its body within the reach of the kit's latch-up rules LU.2 and LU.3, and one pin column for each net in its side margins |
| NMOS device with its body on its source | a cell of its own in a deep n-well tub, with an isolated p-well on the body, an n-well ring with its tap on VDD and a p-well tap, also for the staggered gate contacts of several fingers shorter than 0.26 µm |
| res_xhigh_po_0p35 unit | the kit's generator with a body tap and metal 1 pins |

Blocks keep the kit's n-well spacing of 1.27 µm apart, a tub keeps 4.1 µm to other blocks and 5.5 µm to another tub, and no block may overlap a channel. A floorplan that breaks one of these, a block outside the outline, a block without a place and a place off the grid raise ValueError before anything is written.

The router gives every net with pins in two or more blocks, and every port, its tracks in the nearest channel. Tracks are horizontal metal 2 of 0.4 µm at a 0.7 µm pitch, one net to a track, and each pin is reached by a vertical metal 3 wire with its vias stacked at both ends. A part's pin moves along its bus to where the router's metal 2 pad, and the vertical wire at its width, clear the part's own metal 2. A net's track count comes from its current, which `current(net, mA)` enters in a table of the composite's source (`current(net, mA, block)` sets one block's pin alone, and may be zero for a body), and the kit's DC limits of 2.8 mA/µm on metal 2 and 6.8 mA/µm on metal 3. Those limits are the kit's figures for 90 °C, as its technology LEF gives no figure for 100 °C. `branch(net, name, blocks)` routes a port net's pins on the named blocks on tracks of their own, tied to the net's other tracks only beside its port label, so that two currents share no metal but at the pin. `shared_resistance` in `reversebiascells/extracted.py` reads the resistance that two such paths share from Magic's resistance extraction. `no_route(name)` keeps wires off a block. Each pin lands through a row of via1 cuts and a column of via2 cuts, and each wire meets its tracks through an array of via2 cuts, as many as the current needs at the kit's per-cut limits of 0.29 mA for via1 and 0.48 mA for via2 (the same technology LEF). A pin's own current sets its cuts where one is given, else its branch's or its net's. A pin moves along its strap or bus to the nearest place with room for its arrays, and a landing without such room raises ValueError naming what bounds it. Vertical wires of two nets that would touch, and a wire over a block that no route may cross, raise ValueError. Every routed net is labelled on its track, and the ports are pins.

## Layout check and gradient study

Extraction gives only resistance and capacitance, so the project checks the matching of each drawn cell from its layout. `python -m reversebiascells check CELL` flattens the cell from its GDS, extracts it with Magic and reads the centre of each MOS device's gate and of each MIM unit's cap, with its nets. `python -m channel check CELL` does the same for the channel's cells, and either command without a cell judges every drawn cell of its package. Each failure names the cell.

The check fails when the centroids of any two matched groups do not coincide exactly in x and in y. In a composite, each part's groups are compared among themselves and named by the part's prefix, such as off_bit0. A MOS device weighs its W in a centroid and a MIM unit its area. The extracted places lie on the 5 nm layout grid and are summed exactly, so a single unit moved by one grid step fails. The check also fails when a row end lacks its dummies, and in an array of more than one row, such as a CapBank's, when the bottom or top end of a column does, so the dummies must border such an array on all four sides. A dummy has every terminal on the rail. Last, it fails when a guard ring is not one closed loop on each of its layers around every device.

`python -m reversebiascells study gradient CELL` adds a threshold offset of 0.1 mV/µm along x and then along y to the devices of a drawn mirror, at their places in the layout, and simulates the current ratio. It fails with `gradient error` when the ratio moves by more than 0.05 %.

## Setting up a new machine

The project needs Magic, netgen, ngspice, xschem, KLayout, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. The first command installs the library and builds the cells. The second runs the tests and the sign-off.

```sh
python3 -m pip install -e '.[test]' && make layout schematics
make test
```

## Make targets

| Target | Does |
|---|---|
| `views` | writes `lay/`, `sch/` and `netlist/` from the Python sources of the library cells and the channel |
| `layout` | runs Magic in batch on `lay/*.tcl` and writes `build/mag/` and `build/gds/` |
| `schematics` | writes the netlist of each cell's schematic with xschem into `build/xschem/`, for simulation and LVS |
| `check-layout` | the layout check on every drawn cell |
| `drc`, `lvs`, `pex` | `signoff run signoff/channel.toml --only` that check, then the same on `signoff/rx_channel_layout.toml` |
| `signoff` | `signoff run signoff/channel.toml` |
| `test` | builds fresh views, layouts and schematics, runs pytest and the layout check, then DRC, LVS and extraction of rx_channel's layout and the whole sign-off, and prints `signoff/pending` |

## Sign-off

`signoff run signoff/channel.toml` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which the test target prints. `signoff/channel.limits.toml` is a copy of the locked limits of the specification.

The locked limits name three corners, and `signoff/channel.toml` adds five crossings of the specification's ranges that those corners leave out. Every row without its own `corners` runs at all eight, and a row with `at` takes each corner's process and passives at every temperature and supply it lists. Rows whose names end in `_crossing` run at the five crossings alone, each at its own temperature and supply. Rows with `samples` run 40 mismatch samples with fixed seeds at each of their corners, at the corner's own temperature and supply, and judge the mean less or plus 3σ. These are gain_mismatch, offset_monotonic_mismatch and the headroom rows whose names end in `_mismatch`.

| Corner | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 20 °C | 1.2 V | typical |
| ss | ss | 20 °C | 1.08 V | high |
| ff | ff | 100 °C | 1.32 V | low |
| ss_high_vdd | ss | 20 °C | 1.32 V | high |
| ff_low_vdd | ff | 100 °C | 1.08 V | low |
| ss_low_passives | ss | 20 °C | 1.08 V | low |
| ss_low_passives_hot | ss | 100 °C | 1.08 V | low |
| ff_high_passives | ff | 100 °C | 1.32 V | high |

`signoff/rx_channel_layout.toml` holds rx_channel's layout alone, and `make test` runs its DRC, LVS and extraction (`signoff run signoff/rx_channel_layout.toml --only drc,lvs,pex`, which ends SIGNOFF PARTIAL) before the channel's sign-off. The layout joins the cell rx_channel of `signoff/channel.toml` once its rows can be simulated on the extracted netlist within CI's time, and until then every row of the channel is judged on the schematic alone and keeps its open item in `signoff/pending`. The table gives the measured seconds of one run of each bench at tt, 20 °C, 1.2 V with one ngspice thread, on the schematic and on signoff's RC netlist of the drawn channel, from `studies/extracted_cost` at commit ebc74c9 (its README gives the commands). The RC netlist holds 585 MOS fingers, 27 MIM units, 37,898 resistors and 597 capacitors. KLU is ngspice's sparse solver, which `.option klu` selects; it gave the same figures as the default solver within 2.5e-4.

| Bench | Runs in the sign-off | Schematic | RC netlist, default solver | RC netlist, KLU |
|---|---|---|---|---|
| ac | 48 | 0.7 s | 152 s | 39.5 s |
| headroom | 213 | 1.1 s | 168 s | 29.7 s |
| dac | 168 | 3.5 s | 984 s | 185 s |
| inl | 48 | 3.7 s | over 1200 s | 244 s |
| startup | 2 | 3.7 s | over 1200 s | 343 s |
| step | 96 | 1.8 s | 839 s | 133 s |
| pair | 120 | 1.1 s | not run | 41.1 s |
| all 695 runs | | 22 CPU-minutes | at least 6130 CPU-minutes | 1156 CPU-minutes |

CI has 120 CPU-minutes on 2 cores for everything, so the rows on the RC netlist would take about ten times the whole budget even with KLU. The same fingers with no wire resistance still took 253 CPU-minutes.

The step bench runs its short form, 5 ns at the low level, then 45 ns after each edge at a time step of 50 ps, about 5 times faster than the long form of 40, 50 and 50 ns at 10 ps that `tests/cases/step/long.sp` keeps. `tests/test_step_short.py` holds the two within 0.2 ns of settling and 0.1 % of gain at ss, 100 °C, 1.2 V, code 1111. The headroom bench reads every saturation voltage from a replica of the device in the bench itself, whose terminals copy the voltages of the channel's labelled nets, so that it needs no probe of a device inside the channel. `tests/test_headroom_replicas.py` holds each replica to its device's size in `netlist/rx_channel.spice` and, at tt, 20 °C, 1.2 V, to its device's own probe within 5 mV.

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds there and judges by the check that names it. Every patch begins with lines that say that it is a deliberate test bug, and `tests/test_faults.py` checks that each applies to the sources.

| Fault | Patch | Caught by |
|---|---|---|
| broken_ring | every guard ring loses its tap diffusion and tap contacts over 1 µm of its top side | the layout check on mirror_1x4, `ring open` |
| swapped_centroid | the A unit of mirror_1x4 changes places with its left neighbour, a B unit | the layout check on mirror_1x4, `not centroid-symmetric` |
| swapped_centroid_gradient | the same patch | the gradient study, `gradient error` |
| open_dac_drain_lvs | the drain strap of the first unit of bit 3 left out of the Magic writer of every SwitchedArray | `lvs` |
| drop_output_finger | the output mirror loses its B unit XB3 from its geometry object | `spec:gain_ac`, with the gain near 3 A/A |

drop_output_finger rebuilds the schematics as well as the views and layouts, since the gain rows are judged on the schematic while rx_channel's layout is outside `signoff/channel.toml`. open_dac_drain, which leaves out the drain strap in the layout alone, needs the rows on the extracted netlist and is not planted yet.
