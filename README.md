# adbank

adbank is a library of pitch-matched 3.3 V I/O slices for IHP SG13G2, with a 1.2 V core side. Each slice is 70 um wide and 240 um tall, with its bond pad at the die edge and its core-side pins on Metal2 at the top edge. The first cell is adbank_out_std, the standard-drive output.

## Setting up

You need these tools on the machine:

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | device models, DRC and LVS decks |
| KLayout, Magic, Netgen | DRC, extraction and LVS, through `signoff` |
| ngspice | the benches |
| Python 3.11 with venv | the layout generators and tests |
| `signoff` | the project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. |
| make, git, patch, bc | the build, the tests and CI |

These commands do the rest:

| Command | What it does |
|---|---|
| `make` | creates the Python environment in `.venv` from requirements.txt when it is missing, then builds every cell's layout, LEF and Verilog views, the extracted netlist and the datasheet under build/ |
| `make datasheet` | simulates the extracted adbank_out_std at tt and ss and writes its datasheet, build/doc/adbank_out_std.rst, with a delay plot beside it |
| `make test` | runs the tests in that environment |

`make` writes nothing outside build/ and `.venv`. The committed views in lef/ and verilog/ and the datasheet in doc/ change only when you run `make views`, which copies the rebuilt ones over them. Run it on purpose after a change to a cell and commit the result, because `signoff` compares the committed views with the rebuilt ones.

`make signoff` runs `signoff run signoff/adbank.toml` after the build. CI runs `.ci/run`, which installs the system packages, runs `make`, `make test` and the whole sign-off, and prints the wall time and core-minutes of each stage and then signoff/pending.

## Cells

| Cell | Pins | Supplies |
|---|---|---|
| adbank_out_std | A (Metal2), PAD (TopMetal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |

The rails run across the slice on both top metals: IOVSS at y = 73 to 103 um, IOVDD at 109 to 139 um, VSS at 200 to 210 um and VDD at 216 to 226 um, so slices connect by abutment. PAD leaves the pad on TopMetal2 through a notch in the IOVSS rail (x = 28.5 to 41.5 um, up to y = 78.5 um), because the kit's pad rules allow no TopVia2 within the pad. Only IOVSS taps the substrate. The core-side devices and the level-shifter NMOS sit in an nBuLay-isolated p-well on VSS, so IOVSS and VSS are two nets.

With VDD absent, a keeper on the wide pair forces both shifter latches into the state that turns both final devices off, so PAD is in high impedance until the core side drives it. The power bench and its figures are described in doc/design_review.rst.

## Open items

Everything of the specification that is not met yet is listed, with its reason, in signoff/pending.
