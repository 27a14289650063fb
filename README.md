# adbank

adbank is a library of pitch-matched 3.3 V I/O slices for IHP SG13G2, with a 1.2 V core side. Each slice is 70 um wide and 240 um tall, with its bond pad at the die edge and its core-side pins on Metal2 at the top edge. The first cell is adbank_out_std, the standard-drive output.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice and Python 3.11 with the packages in requirements.txt. The project also needs `signoff`, the sign-off tool. Its last line decides: only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | builds every cell's layout, LEF and Verilog views and the extracted netlist |
| `make test` | runs the tests |
| `make signoff` | runs `signoff run signoff/adbank.toml` |

`make views` copies the rebuilt LEF and Verilog over the committed ones in lef/ and verilog/.

## Cells

| Cell | Pins | Supplies |
|---|---|---|
| adbank_out_std | A (Metal2), PAD (TopMetal2) | IOVDD, IOVSS, VDD, VSS on TopMetal1 and TopMetal2 |

The rails run across the slice on both top metals: IOVSS at y = 73 to 103 um, IOVDD at 109 to 139 um, VSS at 200 to 210 um and VDD at 216 to 226 um, so slices connect by abutment. PAD leaves the pad on TopMetal2 through a notch in the IOVSS rail (x = 28.5 to 41.5 um, up to y = 78.5 um), because the kit's pad rules allow no TopVia2 within the pad. Only IOVSS taps the substrate. The core-side devices and the level-shifter NMOS sit in an nBuLay-isolated p-well on VSS, so IOVSS and VSS are two nets.

## Open items

Everything of the specification that is not met yet is listed, with its reason, in signoff/pending.
