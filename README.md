# gunlay

gunlay is a Python layout library for analog and memory cells on SKY130. It draws
every shape itself, from its own SKY130 layer map and rule numbers, and writes each
cell's GDS and SPICE netlist from the same parameters. The library is the base of a
16-cell compute-in-memory column with a virtual-ground read-out, which is laid out
whole from gunlay's primitives in a later release.

Every drawing call goes through a small backend. gdsfactory is used when it can be
imported, and gdstk otherwise. Both write the same geometry, which the tests compare
with a KLayout XOR.

## Set-up

You need two commands.

```
make
make test
```

`make` creates `.venv`, installs the Python packages into it, builds every layout
and netlist of the library into `build/gds` and `build/spice`, and checks that the
committed schematics in `spice/` hold the sizes that the sizing code derives and that
`benches/transfer.sp` follows its schedule. `make test`
runs the pytest suite, the matching checks and the sizing study, runs `signoff run`
on every configuration in `signoff/`, and prints the open items of `signoff/pending`.
CI runs `.ci/run`, which calls both.

gdsfactory is pinned to 9.45.0, the newest version that the package registry serves for
Python 3.11. Python 3.11 or newer is needed.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: the kit's DRC in KLayout and Magic, LVS in Netgen, extraction and the specification's benches |
| Magic, Netgen, KLayout, ngspice | Called by `signoff` |
| SKY130A under `$PDK_ROOT` | Rules, decks and device models |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`, so the run passes in CI
but the configuration is not signed off.

## Primitives

| Primitive | Function | Parameters | Netlist |
|---|---|---|---|
| Multi-finger transistor | `gunlay.transistor` | `device` (nfet_01v8 or pfet_01v8), `w` per finger and `l` in um, `fingers`, `gate_contacts` (bottom or both) | One device with the total W and nf |
| Common-centroid differential pair | `gunlay.pair` | `device`, `w` per finger, `l`, `units` per side (even), `pattern` (`ABBA` in one row, `ABBA/BAAB` in two rows, or `ABCA` in one row), `group` (the marker's name) | MA and MB (and MC for `ABCA`), and one shorted dummy at each end of every row |
| Cascoded current mirror | `gunlay.mirror` | `device`, `w` per finger, mirror `l`, `cascode_l`, `units` (input, output) | M1 and M2 (mirror), M3 and M4 (cascode), and two shorted dummies |
| cap_mim_m3_1 unit array | `gunlay.mim_array` | unit `w` and `l` in um, `assignment` (rows of capacitor names, for example from `gunlay.mim.common_centroid`) | One cap_mim_m3_1 per unit, top plate first, dummies included |
| Guard ring | `gunlay.guard_ring` | inner box in nm, `kind` (ptap or ntap), `width` | Wires only |

Every cell sits inside its guard ring, which is its body contact. A pfet cell and
its n-tap ring sit in their own n-well. The ring's tap, li1 and met1 bands are 0.23 um
wide, the least that lets met1 enclose the mcon row by 0.03 um on both sides (met1.4).
The rings of the pair and the mirror are 0.26 um wide, because their met1 band also
takes the body net's via (via.4a).

Each port is a pin shape on the pin purpose of its metal (68/16 for met1) with its
text on the label purpose (68/5 for met1, 69/5 for met2 and so on), which is where
the kit's KLayout LVS deck and Magic read port names. A transistor cell labels its
ports on met1.

| Port | Where |
|---|---|
| D | met1 bus above the device |
| G | met1 pad on the gate strap below the device |
| S | met1 bus below the device |
| B | bottom side of the guard ring |

In the pair, a unit is two fingers around its drain, and neighbouring units share
the tail S. Each row starts and ends with a dummy finger whose gate is tied to the
ring and whose two terminals are on the tail. In the two-row pattern the second row
swaps A and B, and met3 verticals at the sides join the rows. In the pattern `ABCA`
the second side is split into devices B and C, which share the gate GB but have their
own drains DB and DC, so the units of A stand around them. The op-amp's CMFB uses it.
Give each pair of one layout its own `group`, because the matching checks refuse two
markers of one name.

| Port | Pair | Mirror |
|---|---|---|
| DA, DB | drains of side A and B, met2 buses above the row | |
| GA, GB | gates of side A (contacted below) and B (contacted above), met2 | |
| S | tail, met2 bus below the row | |
| IN | | input: drain of M3 and gate of M1 and M2, met2 |
| OUT | | output: drain of M4, met2 |
| VC | | cascode gate bias, met2 |
| B, or VSS and VDD | ring | ring, tied to the sources |

The mirror is a wide-swing cascode. Each unit stacks a mirror and a cascode finger
on each side of its drain, so the mirror and cascode devices share one diffusion
strip and one finger width. You feed the cascode gate VC from your own bias. The
input and output units are interleaved along the row, and mirrored about its middle
when both counts are even.

The MIM array draws one capm unit on its own met3 plate for each name of the map, and
a ring of dummy units around the map. Each capacitor NAME has its top plate on the
port NAME_T and its bottom plate on NAME_B, and the dummies have both plates on VSS.
In every column, one met4 trunk per top-plate net takes via3 from its units' capm,
and one met2 trunk per bottom-plate net takes via2 from a lip of its units' plates.
The trunks end on met3 buses above and below the array, which carry the ports. Units
sit 1.48 um apart in a row and 1.81 um apart in a column, so that every capm keeps
1.34 um from met3 that is not its own plate. `common_centroid(counts, columns)` places
each capacitor's units in point-symmetric pairs around the middle of the map.

Every column carries the dummy ring's net as well as its capacitors', so a unit must
be wide enough for one met4 trunk per net of its column. One capacitor to a column
needs units of at least 1.24 um, two need 1.87 um and three 2.5 um. A narrower unit
raises `LayoutError` on `w` with the width that its column needs. A bus whose net
sits in one column is widened to the met3 area rule.

### Composition

A composed cell places other cells as instances and joins their ports with wires.
`Composition(name, ports)` starts one, `place(cell, name, nets, x, y, rotation,
mirror)` places a cell and ties each of its ports to a net, `route(start, end, layer,
net)` draws a straight or L-shaped wire between two ports, and `expose(name, port)`
draws one of the composed cell's own pins. A placed cell is mirrored about x, then
turned by 0, 90, 180 or 270 degrees, then moved, as a GDS reference is. Its ports
turn with it.

Every pin of a cell is also a port with a position, a layer, a width and a facing
direction, and with gdsfactory each is a gdsfactory port, so you can place and route
a gunlay cell in gdsfactory. A route climbs from each port's layer to its own layer
through a stack of cuts on landings that meet the enclosure and area rules. It is
drawn at the layer's least width unless you give more, and it refuses to come closer
than the space rule to another net's wire of the same composition. The composed
netlist holds each subcell's netlist once and one instance line for each placed cell.
An unknown port, a route on a layer that no cut stack reaches, an instance name used
twice, a missing net or a bad rotation raises `LayoutError` naming the parameter.

`buffer(stages, n_w, p_w, l)` is a chain of inverters composed this way. Each pfet
sits above its nfet, turned half a turn, and both keep their own guard rings.

```python
from gunlay import transistor
from gunlay.compose import Composition

nfet = transistor("nfet_01v8", 1, 0.5)
cell = Composition("two_devices", ["D", "G", "VSS"])
left = cell.place(nfet, "M1", {"D": "D", "G": "G", "S": "VSS", "B": "VSS"})
right = cell.place(nfet, "M2", {"D": "D", "G": "G", "S": "VSS", "B": "VSS"}, x=8000, mirror=True)
cell.route(left.port("D"), right.port("D"), "met2", "D")
```

`tests/test_mim_capacitance.py` extracts the block's array (10 um units) with
`signoff extract`, drives each top plate in ngspice at tt and 1 MHz, and compares the
capacitance to the bottom plate with the kit model's area and perimeter terms. The
test fails outside 3%, which catches one unit moved between the largest capacitors
(10%).

| Capacitor | Units | Extracted (fF) | Hand value (fF) |
|---|---|---|---|
| CFP, CFN | 10 | 2072.5 | 2065.8 |
| CSP, CSN | 6 | 1243.4 | 1239.5 |
| CCP, CCN | 2 | 414.4 | 413.2 |

The extracted values are 0.3% high. The combined model that the simulation uses has
no perimeter term and sits 0.26% under the hand value, and the wiring between the two
plates of a capacitor adds about 0.6%.

A parameter that cannot be drawn (no fingers, a width or length under the rule or off
the 5 nm grid, an unknown device, an odd unit count for the pair) raises
`gunlay.LayoutError`, whose message begins with the parameter's name. A boolean is not
a length. A cell name must be a letter followed by letters, digits and underscores.

| Parameter | Largest value drawn |
|---|---|
| `w`, per finger | 50 um |
| `l` | 20 um |
| `fingers` | 100 |

Every point of the diffusion of a transistor, a pair or a mirror must also lie within
the latch-up reach of its ring's tap contacts (LU.2 for an nfet, LU.3 for a pfet).
Magic's deck grows the contacts by 14.915 um for that check, and each generator
measures the same reach on the cell it draws, so a cell too large in both directions
raises `LayoutError` on `w`. A pair or mirror row grows with its units, so its reach
runs out at fewer fingers than a transistor's. The widest finger that 40 fingers of l = 1 um allow is 28.045 um, and the
longest l that two fingers of w = 50 um allow is 14 um on the 1 um steps tried.

```python
import gunlay

cell = gunlay.pair("nfet_01v8", w=2, l=0.5, units=4, pattern="ABBA/BAAB")
cell.write("pair.gds", "pair.spice")
```

Set `GUNLAY_BACKEND=gdstk` to draw with gdstk while gdsfactory is installed.

## Matching checks

The pair and the mirror mark their matched devices, and the MIM array its units, with
a box and a name on the areaid.analog layer (81/79). `python -m gunlay.checks CELL.gds ...`
reads only the written GDS and runs four checks on every marked group. A group that
holds gates is a transistor group, and one that holds capm and no gate is a capacitor
group.

| Check | Transistor group | Capacitor group |
|---|---|---|
| orientation | Every gate runs in the same direction | Skipped, there are no gates |
| dummies | Every row ends in a dummy at both ends, with its gate on the off rail (the net of the enclosing tap ring) and its two terminals on one net | Every unit on the outline of the array has both plates on one net |
| metal_over_pair | No met2 or higher shape, and no MIM layer, overlaps the group's diffusion | No capm of the group overlaps any diffusion in the file |
| guard_ring | The tap, li1 and met1 of the ring each form one closed loop around the marked area | Skipped, no ring is drawn around an array |

The nets come from the file's own connectivity. A via3 on capm joins the top plate to
met4 and not to the met3 plate under it.

A file that cannot be read, a file without a marker and a marker that does not name
one group with gates or MIM units all fail. A skip is never a pass: a group whose
checks were all skipped fails. The command prints a line for each check and group,
ends with the counts passed, failed and skipped, and exits with 1 when anything
failed. `make check-matching` runs it on every matched cell of the library, and
`make test` runs that target.

## Sign-off

`signoff/gunlay.toml` lists the primitives at the sizes in `gunlay/library.py` and
includes the locked limits in `signoff/gunlay.limits.toml`. Each cell must pass DRC on
both decks, LVS with device sizes, and extraction. The limits files are copies of the
locked specification, and `signoff run` compares them with the lock itself.

### Mirror bench

`benches/mirror.sp` places the extracted nfet mirror of `gunlay/library.py` (`MIRROR`,
1 um fingers, L of 1 um, cascode L of 0.5 um, 2 input and 2 output units in ABBA
order). It feeds 10 uA into IN, holds OUT at half the supply and prints `ratio`, the
output over the input current. The bench makes VC from a diode-connected
nfet_01v8 of W 0.42 um and L 1.2 um on its own 10 uA, so that the cascode bias
follows the corner. The specification asks for a ratio from 0.98 to 1.02 at all five
corners.

| Corner | Ratio |
|---|---|
| tt, 1.8 V, 27 C | 1.00041 |
| ss, 1.62 V, 125 C | 1.00028 |
| ff, 1.98 V, -40 C | 1.00070 |
| sf, 1.62 V, -40 C | 1.00022 |
| fs, 1.62 V, -40 C | 1.00001 |

The figures come from `signoff run signoff/gunlay.toml` on the commit that sized the
mirror, on the extracted netlist. `tests/test_mirror_ratio.py` compares the error at
tt with a hand calculation. The cascode passes the output's swing down to M2's drain
divided by its intrinsic gain, and M2's output conductance turns that into a current
error. The simulated error lies within 0.7 to 1.4 times the prediction at OUT of 0.9
V and of 1.8 V.

### Faults

Two planted faults test the matching checks. Each is a patch in `tests/faults/` that
signoff applies to a copy of the project, and in each copy `make check-matching` must
fail.

| Fault | Patch | The check must print |
|---|---|---|
| dropped_dummy | the pair drops the dummy at the right end of every row | no dummy at the right end |
| broken_guard_ring | the ring's bottom band stops one grid step short | no closed tap loop around the group |

## Milestone: the primitives

The first release of the plan is gunlay with its five primitives and four matching
checks. `signoff run signoff/gunlay.toml --release` ends in `SIGNOFF PASS gunlay` on
the commit that laid out the op-amp. All 41 cells of `gunlay/library.py` pass DRC on
both decks, LVS and extraction, the mirror row is met at all five corners, and both
faults are caught.

| Primitive | Cells | Sizes |
|---|---|---|
| Transistor | 16 | nfet and pfet from 0.42/0.15 in one finger to 5/1 in 16 fingers, with the 2/4 current source, the largest single finger (50/20) and 28.04/1 in 40 fingers at the latch-up reach |
| Pair | 12 | nfet and pfet from 0.42/0.15 with 2 units per side to 80/1 per side in 8 fingers on one row and in 16 fingers on two rows, and the split ABCA pair of 0.5/4 fingers |
| Mirror | 6 | nfet and pfet from 0.42/0.15 with a 0.15 um cascode to 2/4 with a 1 um cascode at 1:2 |
| MIM array | 5 | 2 um units with two capacitors, 5 um units and 10 um units with the block's six, and two maps that keep each capacitor in one column |
| Buffer | 2 | One inverter of 1/0.5 and 2/0.5, and the block's wordline driver, two inverters of 0.42/0.15 and 0.84/0.15 |

No release tag is cut, because `signoff/pending` still holds the rows of the block.
The guard ring is signed off as part of every cell. It is not a cell of its own,
because signoff's LVS refuses a cell whose schematic holds no device.

## The read-out op-amp

The read-out's op-amp is a fully differential two-stage amplifier in
`spice/opamp.spice`. An NMOS input pair feeds cascoded PMOS loads, each stage-1
output drives an NMOS common-source stage, and the compensation capacitor runs from
each output to the source of the stage-1 PMOS cascode on its own side. Part of each
stage-1 load follows the common-mode feedback, which compares XP and XN with VBL.
A start-up detector pulls the stage-1 outputs down while both summing nodes sit low,
and its inverted output READY tells the read-out's boosters that the summing nodes
have come up. READY also reads high while the op-amp's bias current does not flow
yet, because the detector's pull-up takes its gate from that current's bias. At
power-up it therefore rises before the summing nodes have come up. The schematic
holds nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices only. The four dummies at the
ends of the input pair's rows are in it too, because the layout draws them.

| Port | Direction | Description |
|---|---|---|
| XP, XN | input | Summing nodes. OUTP rises when XP falls below XN |
| OUTP, OUTN | output | Differential output |
| VBL | input | Common-mode level of the summing nodes, 0.9 V |
| IBIAS | input | 5 uA into the pin |
| READY | output | High once the start-up detector has let go |
| VDD, VSS | supply | 1.8 V and ground |

### Layout

`python -m cim.opamp_layout`, which `make layouts` runs, places and routes the
op-amp from gunlay's primitives and reads every size from `spice/opamp.spice`, so
LVS holds the layout to the sized schematic. The input pair is the common-centroid
pair with 8 units per side on two rows and its end dummies. Both compensation
capacitors are one array of 10 um MIM units, two rows of 9 interleaved ABAB, with a
dummy ring. Every other device is one multi-finger transistor in its own guard ring,
with one cell for each size. The nfets stand in one row, and the pfets, turned half a
turn, in a row above. Each port runs straight on met2 to a met3 track of its net in
the channel beside its row. A met4 link near the net's own ports joins its tracks in
different channels, and the capacitor array's nets link at the right end. The pair's
ports leave its ring on met3, because its own buses are met2. The CMFB's nfets stand
under its pfets, which keeps VCM and the CMFB tails short. The layout is 366.9 um by
74.2 um, and its four matching groups (the input pair, the two sense pairs and the
capacitor array) pass the matching checks.

`python -m cim.opamp_layout --compare` runs the openloop, loop and noise benches on
the schematic and on the netlist that `signoff extract` writes, at every corner, and
writes `doc/opamp_layout.rst`.

| Corner | Gain (dB) | Least margin (deg) | Noise (nV/sqrt(Hz)) | Unity-gain frequency (MHz) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 77.96 / 77.96 | 74.69 / 64.43 | 19.08 / 19.54 | 49.9 / 49.2 |
| ss, 1.62 V, 125 C | 76.05 / 76.05 | 77.04 / 67.73 | 22.84 / 23.34 | 36.4 / 36.0 |
| ff, 1.98 V, -40 C | 78.45 / 78.45 | 70.35 / 59.01 | 17.03 / 17.49 | 64.8 / 63.7 |
| sf, 1.62 V, -40 C | 78.26 / 78.26 | 70.16 / 62.01 | 16.50 / 16.90 | 56.9 / 56.0 |
| fs, 1.62 V, -40 C | 78.46 / 78.46 | 71.97 / 60.22 | 16.57 / 16.97 | 55.9 / 55.1 |
| Limit | at least 60 | at least 55 | at most 25 | |

Each cell gives the schematic's figure, then the extracted one.

The least margin is the common-mode loop's in reset in every case. Layout parasitics
cost that loop 8 to 12 degrees. The first layout ran every track to links at the
right end of the rows and gave 37.5 to 46.4 degrees after extraction, with 112 fF of
wiring on VCM and 76 fF on a CMFB tail. Links near each net's ports and the CMFB's
devices grouped under one another gave 50.0 to 58.4 degrees. A run on that
extracted netlist with capacitors removed node by node put about 6 degrees on the
wiring of VCM and the CMFB tails and about 6 on TAIL and the bias lines. The sizing
code now adds two compensation units to the hand analysis's seven, which gave 60.2
degrees or more at every corner after extraction. Drawing the CMFB's sense pairs as
matched rows then lengthened VCM and the CMFB tails again, and the least margin is
59.0 degrees (ff). The unity-gain frequency falls by
about a fifth, and the sizing study still meets the reset, settling and cascode
current budgets (doc/sizing.rst).

Each CMFB sense pair is a matched group too, one `ABCA` row of 0.5/4 fingers with
the XP or XN side around the two VBL halves that feed YP and YN. The schematic draws
the sense devices as 0.5 um fingers for it, and holds the two end dummies of each
row.

### Sizing

The sizes are derived in `cim/sizing.py` from the specification's limits, the plan's
budgets and the device tables in `cim/tables/`. `make tables` sweeps nfet_01v8 and
pfet_01v8 at the five corners of the specification and rewrites the tables. `make
sizing` writes `spice/opamp.spice` from `spice/templates/opamp.spice`, predicts the
op-amp's figures by hand analysis at every corner, simulates the benches, a code-16
conversion followed by a reset, the switches and boosters (`cim/switches.py`) and the
read stack with its VCELL drive (`cim/vcell.py`), and writes `doc/sizing.rst`. The
study takes about 7 minutes on two cores. It exits with 1 when a figure misses a
limit of the specification or a budget of the plan, unless `signoff/pending` holds
the miss. `make test` runs the same study into `build/sizing/` and checks that the
committed schematic holds the derived sizes.

### Benches

The benches are plain ngspice decks that print `name = value`. Until the read-out is
drawn, the loop and noise benches place Cf, Cs, the switches and the bitline
capacitance as kit devices, with ideal sources for the boosted gate levels.

| Bench | Figure | Configuration |
|---|---|---|
| `benches/openloop.sp` | gain_db | Differential gain at 10 Hz, with a DC servo through large inductors |
| `benches/noise.sp` | vn_1mhz_nv | Noise at 1 MHz referred to a source in series with one input, in the integrate configuration |
| `benches/loop.sp` | pm_deg | Least phase margin by Tian's probe at both outputs, differential and common mode, in reset, integrate and hold |

`tests/test_sizing.py` compares the hand analysis with these benches and with the
conversion transient at tt, and checks the loop probe on a loop whose gain is known.

### Sign-off of the column

`signoff/cim_column.toml` includes the locked limits in
`signoff/cim_column.limits.toml`. It gives the op-amp its layout, so `signoff run`
holds the extracted op-amp to the open-loop gain, phase margin and noise rows at all
five corners. The bitcell and the column have their layouts too (Bitcell and column
layout). Every other cell is listed with `layout = ""`, and the block's rows stay open
in `signoff/pending` until the block is laid out, so the run ends in `SIGNOFF OPEN`.

The extracted op-amp's figures from `signoff run signoff/cim_column.toml` in the
clean-clone CI run of 1bade36:

| Corner | Open-loop gain (dB) | Phase margin (deg) | Noise at 1 MHz (nV/sqrt(Hz)) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 78.0 | 64.4 | 19.5 |
| ss, 1.62 V, 125 C | 76.0 | 67.7 | 23.3 |
| ff, 1.98 V, -40 C | 78.4 | 59.0 | 17.5 |
| sf, 1.62 V, -40 C | 78.3 | 62.0 | 16.9 |
| fs, 1.62 V, -40 C | 78.5 | 60.2 | 17.0 |
| Limit | at least 60 | at least 55 | at most 25 |

The least phase margin is the common-mode loop's in reset. In the run of `make sizing`
that wrote `doc/sizing.rst`, one run of each bench at tt took 0.7 s (openloop), 0.5 s
(noise) and 1.3 s (loop) of ngspice CPU time.

### What the study leaves open

- The switch study keeps every booster device within VDD in its steady states only.
  With ideal 0.1 ns enable edges the driver outputs overshoot VDD by up to 0.13 V for
  a moment, and no transient stress check exists yet.
- Three nfets in each booster need an isolated p-well (deep n-well), because their
  bodies sit at VBL or on the boost capacitor's bottom plate. gunlay has no deep
  n-well yet, and the deep n-well diodes are not simulated.
- The bitline step at the sample edge with the 0.67/0.15 dummy is between -5.5 and
  +4.6 mV over the corners in the switch study, against the kickback stretch row's
  2 mV.
- The hand analysis reads the differential margin low and the common-mode margin
  high. Its least margin lands within 2 degrees of the loop bench at tt, which is
  the only corner where a test compares them.

## The column and its read-out

The block is one weight column of 16 cells with its virtual-ground read-out, written
as SPICE subcircuits in `spice/`. Each is filled in from a template in
`spice/templates/` by `python -m cim.schematics`, which takes the sizes from the
sizing code (`cim/sizing.py`, `cim/switches.py`, `cim/vcell.py` and `cim/bitcell.py`),
the way `cim/sizing.py` writes the op-amp. Every subcircuit holds nfet_01v8,
pfet_01v8 and cap_mim_m3_1 devices only. The op-amp, the bitcell and the column are
laid out, and the other cells are not yet.

A conversion takes 200 ns. While RST is high, Cf is shorted and the op-amp holds both
summing nodes, and so RBL and RBL_D, at VBL. From 70 to 120 ns the selected rows
sink their cell current from RBL, and OUTP ramps up by one cell step for each active
cell. SMP falls at 122 ns, which opens the virtual-ground switches, and the output
holds until the next Reset.

| Cell | Content |
|---|---|
| `cim_column` | The read-out, the column and the VCELL generator |
| `readout` | The op-amp, Cf (10 units, 2.07 pF) and Cs (6 units) on each side, the reset switches, SW_VG+ and SW_VG- with their dummies on the bitline side, three boosters, the dummies' pulse, the bias and 16 wordline drivers |
| `column` | 16 bitcells on RBL and 16 read stacks on RBL_D, held off with their data and access gates at VSS |
| `bitcell` | A 6T latch of 0.42/0.15 devices written through WWL, WBL and WBLB, and its read stack. Q high stores 1 |
| `stack` | Data device (gate Q) next to RBL, access device (gate RWL), current-source device (gate VCELL) at VSS |
| `vcell` | 15 copies of the current-source device fed 1 uA each, and ten 10/4 nfet gates on VCELL |
| `bias` | The one diode on IBIAS, and PMOS copies that push 5 uA into the op-amp and into the VCELL generator |
| `switch_booster`, `dummy_booster` | Gate boosters for the reset and SW_VG gates, and for the dummies |
| `sample_pulse` | A pulse of about 20 ns after SMP falls, from a bias copy discharging a MIM capacitor |
| `wordline_driver` | Two inverters at VDD from an RWL pin to its row |

Until the op-amp's READY output rises, each booster takes its top plates to VSS in
place of VBL, so a switch gate comes up to about VDD and not to VBL + VDD. This
does not hold at power-up, where READY rises before the op-amp's bias is up and the
reset and sample switch gates reach about VBL + VDD over summing nodes near VSS. The
dummies' booster is on only for the pulse after the sample edge.

The first conversions after power-up read wrong until the op-amp's bias and the
summing nodes have come up. This document gives no power-up order of VDD, IBIAS and
VBL and no time after which conversions read right, because the startup bench is
not written.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V at the corners) and ground |
| IBIAS | input | 5 uA into the pin |
| VBL | input | Bitline level, 0.9 V, from a low-impedance reference |
| RST, SMP | input | Reset and sample clocks, 1.8 V logic |
| RWL[0] to RWL[15] | input | Read wordlines (activations) |
| WWL[0] to WWL[15] | input | Write wordlines |
| WBL, WBLB | input | Write bitlines |
| OUTP, OUTN | output | Held differential output. The code is (OUTP - OUTN) / step. Every figure of the op-amp and the block holds with nothing on these pins but the read-out's own Cs. A further load lowers the common-mode loop's phase margin in reset, and a sampling stage or a converter's input on the pins can take it under its limit |

### Bitcell

Every device of the latch is 0.42/0.15, the logic rules' least size. The latch is
written only through its access devices and read only through the data device's gate,
so it needs no ratio for read stability. `python -m cim.bitcell` writes both values
with a 15 ns WWL pulse while a second cell on the same write bitlines holds the
opposite value, and finds the hold and write margins from DC sweeps.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Write 1 (ns) | 0.148 | 0.202 | 0.102 | 0.133 | 0.208 |
| Write 0 (ns) | 0.113 | 0.163 | 0.077 | 0.077 | 0.172 |
| Hold noise margin (mV) | 724 | 661 | 751 | 582 | 692 |
| Write margin, VDD less the WWL level that just writes (mV) | 682 | 512 | 853 | 747 | 436 |

The disturbed cell moves by at most 40 uV. The bench drives the write bitlines from
ideal sources and has no wiring, so these times are lower bounds until extraction.

### Bitcell and column layout

`python -m cim.column_layout`, which `make layouts` runs, draws the bitcell and the
column from gunlay's own shapes under the kit's logic rules. It reads every size from
`spice/stack.spice` and `spice/bitcell.spice`, and a size that the drawing cannot
take, such as stack devices of different widths, raises `LayoutError`.

The bitcell is one row of the column, 6.90 um wide at a row pitch of 4.93 um. From
the bottom up it holds a p-tap band under the VSS rail, the VCELL and RWL tracks, the
read stack, the latch's nfets, its pfets in an n-well, the WWL track, and an n-tap
band under the VDD rail. Its wells and taps are all inside it. The read stack is one
strip of diffusion with the current-source device at the VSS contact, then the access
device, then the data device next to the RBL contact. The data device's gate is the
gate line of the latch's QB inverter, which runs down from the latch onto the strip,
so Q needs no wire of its own.

| Port | Where |
|---|---|
| RBL, WBL, WBLB | met2 lines over the full height of the row |
| RWL, WWL | met1 tracks across the row, pinned at its right end |
| VCELL | met1 track across the read stack, pinned at its left end |
| VSS, VDD | met1 rails over the tap bands |

The dummy stack is the same read stack cell with its data and access gates tied to VSS
below the strip. It carries a met2 line on VSS where the bitcell has WBL and WBLB, so
that RBL_D has the neighbours of RBL.

The column places the 16 bitcells one row pitch apart, every one the same cell with no
turn or mirror, and beside each a dummy stack mirrored about the shared VSS contact,
so that RBL_D lies where the mirror image of RBL would. An n-tap band below the first
row and a p-tap band above the last give the end rows the neighbours that every other
row has. Met2 straps across the dummy column join VCELL, VSS and VDD in every row. The
column is 14.16 um by 81.08 um.

| Port | Where |
|---|---|
| RBL, RBL_D, WBL, WBLB, VCELL, VSS, VDD | met2, at the bottom of the column |
| RWL[k], WWL[k] | met1, at the right end of row k |

`signoff/cim_column.toml` gives both cells their layouts, and the column is extracted
with wire resistance. The read stack is not signed off alone, because it has no tap of
its own.

| Cell | Area (um2) | LVS |
|---|---|---|
| `bitcell` | 36.38 | 9 devices and 8 ports |
| `column` | 1,148.1 | 192 devices and 39 ports |

The areas are signoff's figures from the clean-clone CI run of 1c9d74d.

### The column after extraction

`make bitline` runs `python -m cim.bitline`, which extracts the column with
`signoff extract`, drives RBL and then RBL_D at 1 MHz with both at VBL, and writes
`doc/column_layout.rst`. The run of `make bitline` on the layout of 4767bb1, which wrote
that page, gave these figures at tt.

| Bitline | Weights | Extracted (fF) | Schematic (fF) |
|---|---|---|---|
| RBL | all 0 | 19.29 | 2.60 |
| RBL | all 1 | 32.38 | 13.36 |
| RBL_D | either | 18.60 | 2.60 |

The schematic has neither drain areas nor wiring, so the block's schematic puts only
2.6 to 13.4 fF on each bitline, where the sizing study's benches place the plan's 28 fF
and the extraction gives 17.8 to 32.7 fF over the five corners. The wiring alone is
14.30 fF on RBL and 13.61 fF on RBL_D. A weight of 1 adds the stack's INNER node to RBL
through the data device, which is why RBL varies with the stored pattern and RBL_D
does not. In an extraction of the layout of 9e3a7c6, before the dummy stack had its
lines on VSS, RBL_D carried 10.24 fF of wiring against 14.30 fF on RBL.

The rows differ only in where they sit along the bitlines. The resistance from the RBL
pin to a cell's drain runs from 240.3 Ohm in row 0 to 275.9 Ohm in row 15, most of it
in the drain's contacts, and at code 16 every drain sits within 0.55 mV of the pin.
Each stack's INNER and TAIL wiring and RBL's coupling to each row's own nets agree
between the rows to 0.0001 fF.

As a second calculation, the study adds the schematic's AC figure with the drawn drain
and source areas of every stack device to the extracted netlist's wiring capacitors on
the bitline. The sum lies within 0.9 % of the extracted AC figure in every case, and
the study fails outside 2 %.

### Transfer bench

`benches/transfer.sp` runs one transient of back-to-back conversions from the
schedule in `cim/schedule.py`, and `python -m cim.stimulus` writes it. After two
warm-up conversions it runs sweep A (every weight 1 and rows 0 to k-1 selected, code
16 before code 0) and each cell alone. At the corners it adds sweep B (every row
selected and weights 1 in rows 0 to k-1) and codes 16 and 8 after eight code-16
conversions and after eight idle ones, 79 conversions in all. A mismatch sample stops
after the single cells, at 35 conversions. Weights are written inside Reset, ones
from 10 to 25 ns and zeros from 35 to 50 ns, so no write overlaps a read. The
maximum time step is 0.5 ns.

signoff runs `python3 -m cim.transfer` after each run. It reads the outputs, VCELL
and the supply current and prints these figures.

| Figure | Meaning |
|---|---|
| step_mv | Code 16 minus code 0 of sweep A, over 16 |
| inl_steps | Worst set of cells for each count, bow included, the worse of the two sweeps (`cim/inl.py`) |
| settle_ns | Worst conversion, from the 50 % point of the SMP edge until the difference, OUTP and OUTN each stay within half a step of their values at 200 ns |
| idd_ua | Largest average current into VDD over one conversion, with the 5 uA of IBIAS |
| vcell_step_mv | Peak rise of VCELL during code 16 |
| vcell_memory_steps | The larger shift of code 16 and of code 8 between the history cases, corners only |

`tests/test_transfer.py` holds the script to synthetic waveforms, including a
settling case just past half a step, a common mode that rings under a clean
difference and garbled or missing files.

### Pattern bench

`benches/pattern.sp` is the write-and-read pattern test, and `python -m cim.pattern`
writes it from the schedule in `cim/pattern.py`. It runs 77 conversions of the
transfer bench's timing on the whole block. The latches start with Q high, and after
one warm-up conversion the bench writes and reads four patterns in turn: every weight
0, every weight 1, a checkerboard with rows 0, 2, 4 and so on at 1, and its complement.
Each pattern takes two conversions that write eight rows each, one row at a time
inside Reset, then 16 conversions that each read one row alone, and one that reads
every row at once. A write sets WBL and WBLB 1 ns before its row's WWL rises and holds
WWL high for 5 ns, and the last write of a Reset ends at 60.5 ns.

The bench runs with a 2 ns maximum time step, four times the transfer bench's, because
it judges each read against half a step. In two runs of `signoff sim` on the block's
schematic at tt made here, the 2 ns step took 304 s and the 0.5 ns step 487 s, and no
read's code differed between them by more than 0.0033 step.

signoff runs `python3 -m cim.readback` after each run. It takes the held difference at
the end of every conversion. The offset is the median level of code 0, over the write
conversions and the single reads of a 0, so that a few wrong reads cannot move it. The
step is the block's own, the whole read of every weight 1 less the offset, over 16.
The transfer's bow then stays out of every read's deviation, as it does in the INL
row, which judges it. A step taken from the single reads would put 16 cells' bow on
the whole read of code 16, which lay 0.34 step (tt) and 0.37 step (ss) above 16 single
steps in the clean-clone CI run of 1c9d74d. A read is wrong when it differs from the
written pattern by half a step or more. A wrong single read counts one cell, and a
wrong whole read counts its deviation rounded to whole steps, at least one. The script
prints `errors`, which the write_read row holds to 0, `step_mv` and `worst_steps`, the
largest deviation of any read.

Because the all-ones whole read sets the step, it is never blamed itself, and a fault
that moves it shifts the other reads. A stuck cell is always found by its single
reads, but the count of wrong cells can then be short: with three cells stuck at 0
the script counts 8 of the 12 wrong reads. `tests/test_pattern.py` keeps both cases
as listed misses.

`tests/test_pattern.py` checks the deck's sources against the schedule and holds the
script to synthetic waveforms: a single read 0.49 and 0.51 step off, whole reads 2.4
steps off at every code, two wrong reads in both orders, three stuck cells, a bowed
transfer that reads right, a column stuck at 0, which cannot be judged, and missing,
garbled or short files.

The clean-clone CI run of 1bade36 read every cell right at every corner on the block's
schematic.

| Corner | Errors | Step (mV) | Worst read (step) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 25.51 | 0.078 |
| ss, 1.62 V, 125 C | 0 | 22.37 | 0.079 |
| ff, 1.98 V, -40 C | 0 | 29.61 | 0.073 |
| sf, 1.62 V, -40 C | 0 | 23.67 | 0.080 |
| fs, 1.62 V, -40 C | 0 | 23.46 | 0.090 |
| Limit | 0 | | wrong at 0.5 |

A copy of the project whose row 5 takes its write wordline from WWL[6], an address
fault, read `errors = 4` at tt on the block's schematic, with row 5 wrong in both
checkerboards and both checkerboards' whole codes one step off. That run was made here
once and is not a planted fault of the sign-off, because the write_read row fails on
its extracted item until the block is laid out, so a fault there could catch nothing.

### Sign-off of the block's schematic

`cim_column` itself has no layout yet, so the block's rows are judged on its
schematic until the block is laid out. These figures come from `signoff run
signoff/cim_column.toml` in the clean-clone CI run of 1bade36, with the op-amp's
compensation at the 9 units that extraction called for.

| Corner | INL (step) | Settling (ns) | Cell step (mV) | Supply (uA) | VCELL step (mV) | VCELL memory (step) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.095 | 12.2 | 25.5 | 273.0 | 7.5 | 0.008 |
| ss, 1.62 V, 125 C | 0.111 | 23.3 | 22.4 | | 9.1 | 0.006 |
| ff, 1.98 V, -40 C | 0.097 | 5.7 | 29.6 | | 6.4 | 0.009 |
| sf, 1.62 V, -40 C | 0.094 | 10.4 | 23.7 | | 6.5 | 0.002 |
| fs, 1.62 V, -40 C | 0.096 | 8.5 | 23.5 | | 6.3 | 0.009 |
| Limit | at most 0.5 | at most 50 | 18 to 32 | at most 300 | | |

Over the 20 mismatch samples at tt the worst-set INL runs from 0.171 to 0.296 step,
the worst in sample 12, against 0.5. The supply row applies at tt only.

The phase-margin fault is caught and the settling fault is not. The op-amp's layout
takes its capacitor units from the schematic, so in the patched copy the layout
shrinks too. With both Cc cut to a quarter, the loop bench reads -23.6 to -10.2
degrees on the extracted op-amp. On the block's schematic the common-mode loop rings
after the sample edge at sf and fs but dies out within the hold phase, and settle_ns
reads 31.1 ns at sf, 31.7 ns at fs and 4.9 to 9.0 ns elsewhere, against 50. Before
the sense pairs were drawn as matched rows the same fault read 51.0 ns at sf and was
caught there. The miss stands in `signoff/pending` with these figures, and the
design is not changed to catch it.

### Second calculations

`python -m cim.crosscheck` runs the first four conversions of the transfer bench at
tt and compares three figures with a second calculation. `tests/test_crosscheck.py`
runs the same comparisons.

| Figure | Block | Second calculation | Ratio | Bounds |
|---|---|---|---|---|
| Cell step | 25.53 mV | 24.26 mV, from the stacks' 1.0024 uA at the operating point over 50 ns on Cf's ten 206.6 fF units | 0.950 | 0.9 to 1.1 |
| Settling of code 16 | 12.07 ns | 12.45 ns, from the sizing study's conversion of the op-amp with an ideal cell current and ideal gate drives | 1.032 | 0.67 to 1.5 |
| Supply at code 16 | 263.3 uA | 270.0 uA, the designed branch currents plus the column's mean | 1.025 | 0.9 to 1.1 |

The first-order estimate from the loop bench's slower hold-phase crossing (12.6 MHz,
the common-mode loop) and OUTP's 52.8 mV lag at the sample edge gives 18.00 ns, 1.49
times the block's figure. The common-mode loop gain falls by only about 15 dB per
decade near its crossing, so one time constant does not describe it, and this
estimate is printed but not held to a bound.

### Accuracy and CPU time

`python -m cim.crosscheck --cpu` measured one full transfer run at tt at 195.8 CPU
seconds (79 conversions, 2.48 s each) and one mismatch sample at 71.1 s (35
conversions, 2.03 s each). `python -m cim.crosscheck --accuracy` reruns the first nine
conversions with a tighter tolerance and with a 0.05 ns step.

| Corner | Run of nine conversions | CPU s | Largest shift of a held code |
|---|---|---|---|
| tt | reltol 1e-4, 0.5 ns step (the bench's own) | 24.7 | |
| tt | reltol 1e-5 | 43.0 | -0.278 mV (-0.0109 step), code 16 |
| tt | 0.05 ns step | 109.4 | +0.100 mV (+0.0039 step), code 5 |
| ff | reltol 1e-4, 0.5 ns step (the bench's own) | 17.7 | |
| ff | reltol 1e-5 | 24.5 | +0.288 mV (+0.0097 step), code 16 |
| ff | 0.05 ns step | 129.6 | -0.223 mV (-0.0075 step), code 16 |

Codes 1 to 5 move by at most 0.11 mV in these runs. The shifts grow with the code,
so the endpoint fit of the INL removes most of them.

In the clean-clone CI run of 1bade36, `signoff run signoff/cim_column.toml` on 8
cores took 1,392 s for the rows and 899 s for the two faults, and the whole CI run
3,226 s. The run holds 395 conversions at the corners, 700 in the mismatch samples,
385 in the pattern bench and 395 more in the settling fault, about 1,900 in all. Each
of the five corner transfer runs took about 10 minutes of wall time with eight runs
sharing the 8 cores, about three times the 195.8 CPU seconds above, which
`python -m cim.crosscheck --cpu` measured in an earlier session. signoff starts the
pattern runs after the transfer runs and the mismatch samples, so they add about 10
minutes to the rows. The package install, the tests, the sizing check and the
library's sign-off took about 16 minutes of that CI run.

The CI run stays within the specification's 60 minutes by about 6 minutes, so the
extracted block cannot run at the schematic's cost per conversion plus the startup
and trnoise benches without cuts. When conversions must be cut, the history cases go
first, which saves 27 of the 79 conversions at each corner. The single cells and the
worst-set method stay.

### What the block's schematic leaves open

- Only the op-amp, the bitcell and the column have layouts. The block's rows stay
  pending until the block is laid out and extracted.
- The VCELL memory reads 0.002 to 0.009 step in this run, under the plan's 0.02
  step. Runs of the same bench before the op-amp's last changes read up to 0.037
  step at ff, where identical code-16 conversions of one run differed by up to
  0.95 mV, and 0.023 step at fs. The figure moves by about 0.02 step between runs,
  which is the size of the 0.5 ns step's error on code 16 (Accuracy and CPU time).
- The mismatch samples draw one mismatch value for each device written with m, so the
  bias copies and the VCELL replica move the cell step of a sample. The worst-set INL does not depend on that gain.
- Before READY, each booster draws 10 to 40 uA from VBL through the two devices
  that pass VBL to its reference, against the device that holds the reference at
  VSS (doc/sizing.rst, Switches and boosters). The block's schematic fails
  device_stress already, at power-up (The column and its read-out) and in normal
  conversions. While the cells sink, the sample switch's gate sits more than VDD
  above the bitline, because the boost is referred to VBL and the bitline sits
  below VBL. On their edges the dummy booster's pump pfet, the sample pulse's NOR
  and the wordline drivers' output nfets hold more than VDD.
- The kickback, startup, PSRR, trnoise and offset benches are not written.
- The block's schematic puts 2.6 to 13.4 fF on each bitline at tt, against 17.8 to
  32.7 fF in the extracted column (The column after extraction). The transfer and
  pattern benches therefore see less bitline than the layout will give them until the
  block is extracted.

## Open items

`signoff/pending` is the one list of what is not met or not built yet. A row is
dropped on the day its item is met or built.

The review of the plan and the cases found since are kept in `doc/design_review.rst`.
