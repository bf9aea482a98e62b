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

`make` creates `.venv`, installs the Python packages into it and builds every layout
and netlist into `build/gds` and `build/spice`. `make test` runs the pytest suite, runs
`signoff run` on every configuration in `signoff/`, and prints the open items of
`signoff/pending`. CI runs `.ci/run`, which calls both.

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
| Guard ring | `gunlay.guard_ring` | inner box in nm, `kind` (ptap or ntap), `width` | Wires only |

A transistor cell holds the device inside its guard ring, which is its body contact.
The pfet and its n-tap ring sit in their own n-well. The ports are labelled on met1.

| Port | Where |
|---|---|
| D | met1 bus above the device |
| G | met1 pad on the gate strap below the device |
| S | met1 bus below the device |
| B | bottom side of the guard ring |

A parameter that cannot be drawn (no fingers, a width or length under the rule or off
the 5 nm grid, an unknown device) raises `gunlay.LayoutError`, whose message begins
with the parameter's name.

```python
import gunlay

cell = gunlay.transistor("nfet_01v8", w=2, l=0.5, fingers=4)
cell.write("nfet.gds", "nfet.spice")
```

Set `GUNLAY_BACKEND=gdstk` to draw with gdstk while gdsfactory is installed.

## Sign-off

`signoff/gunlay.toml` lists the primitives at the sizes in `gunlay/library.py` and
includes the locked limits in `signoff/gunlay.limits.toml`. Each cell must pass DRC on
both decks, LVS with device sizes, and extraction. The limits files are copies of the
locked specification, and `signoff run` compares them with the lock itself.

`signoff/pending` is the one list of what is not met or not built yet. A row is
dropped on the day its item is met or built.

The review of the plan and the cases found since are kept in `doc/design_review.rst`.
