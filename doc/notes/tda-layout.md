# Detector core: the generator pair in Magic

The TDA's two output generators and their keeper banks are drawn by `layout/tda.tcl` (run by `make
layout`), which places the kit's devices from its Magic generators and draws every wire at fixed
coordinates. Both leaf cells are 20 um high with vss along the bottom and vdd along the top on
metal1, and s and r cross the shared edge on metal2 at 9.0 and 11.0 um, so a bank abuts its
generator. The pair cell (tda_pair, 73.2 by 24.8 um with the buffers) mirrors one generator and its
bank about the axis, with a 4.8 um channel between the generators for the input wires and the two
kit buffers (sg13g2_buf_8) underneath.

| Cell | Size | Area | Wiring (pex) |
|---|---|---|---|
| tda_generator | 15.8 x 20.0 um | 316 um² | 42.4 fF |
| keeper_bank | 18.39 x 20.0 um | 367.8 um² | 36.4 fF |

## Placement

In the generator the PMOS row hangs from vdd and two NMOS rows sit on vss, with a channel of
metal2 tracks between them (t crosses on metal4). The nand input devices are at the axis edge and
crossed (MP1A outer with MN1A inner, MP2A inner with MN2A outer), so in1 and in2 have the same
shape and length inside the cell (3.46 fF each, extracted). The keepers gated from s sit at the bank
edge. The MIM caps are on metal5 above the devices, and CR (80 fF) is 0.11 um from the axis edge,
so the two generators' CR caps lie side by side across the channel.

The bank has one column a segment at a 1.16 um pitch: the C-PMOS between the s and r lines, its
switch just above r, and its segment line down to the decoder on metal2 through the vss rail.

In the channel ref rises at x = -0.85 um and fb at +0.85 um. Each feeds its near input at 8.6 um on
metal2 and crosses the axis on metal4 at 12.0 and 12.6 um, with one jog between the two heights,
so both nets have the same length on every layer and the same vias. Only ref's far run crosses
fb's riser.

## Extraction against the estimates

The schematic's eight wire estimates are gone, because the extraction gives them now.

| Net (generator) | Estimate | To vss | Every coupling |
|---|---|---|---|
| t | 3 fF | 3.51 fF | 10.45 fF |
| r | 3 | 3.97 | 11.14 (plus 5.3 in the bank) |
| s | 2 | 1.74 | 4.13 (plus 4.6 in the bank) |
| n1, n2 | 0.5 | 1.13, 1.23 | 2.47, 2.82 |
| ro, rob | 1 | 0.82, 1.52 | 3.39, 5.16 |
| y | 3 | 1.39 | 4.66 |

The extracted pair's outputs rise 0.93 to 0.96 ns after the input edge at typical, against 0.78 ns
on the schematic (`signoff sim signoff/tda.toml tda`, no mismatch), so the slow node r carries
noticeably more than the estimates gave. MN1A and MN1B went from 1.38 to 1.40 um, because Magic's
generator puts each of the four fingers on a 10 nm grid.

## The loop on the extracted core

In the clean-clone CI run of commit fcd1875 the loop, pd and pd_offset benches simulate the drawn
generators and banks. Calibration picks keeper code 8 at typical and 7 at fast, as on the
schematic, and 10 at slow against 11, so the extraction moved the gain at slow by one step of the
bank (about 10%); which of the extracted loads moves it was not traced. At typical every detector
step lies between 7.24 and 7.65 ps against 7.37 to 8.11 ps on the schematic. Bench pd ran out of
its time at slow and fast in that run, which shared the machine with other jobs, so the steps there
were not read. The transistor loop locks at every corner (47, 46 and 46 cycles), and the whole
detector's offset with mismatch is 10.9 ps worst of 30 samples at typical (9.1 ps on the schematic).
The pair alone reads 14.6, 21.4 and 11.4 ps worst of 30 samples at typical, slow and fast in the
same run, against 8 ps (`doc/notes/tda-offset.md`).

## Failures on the way

- The bank's drain straps first ran up to r on metal1, beside its own k node and the next
  column's. Each k couples to r by about 0.28 fF and floats when its switch is off, so r's load
  changed with the code. The straps moved to metal2 (0.13 to 0.15 fF a node, r's wiring from
  7.3 to 5.3 fF).
- The generator's first inputs and output reached the axis edge, so in a mirror abutted at that
  edge they would have touched their mirror images (refb to fbb, ya to yb). DRC can't see that.
  The pair now leaves a channel between the generators, and an LVS of the pair against
  `spice/tda_pair.sp` checks its wiring.
- Kit buffers placed with their vss rail on the generators' rail put their substrate contacts on
  the generators' tap strip (ContBar and contact spacing). They sit 0.4 um lower, joined by two
  metal1 straps.
- The bank's n-well stopped 0.31 um inside its edge, which left a notch against the generator's
  well (NW.b). It now runs to the edge where the generator's own well meets it.
