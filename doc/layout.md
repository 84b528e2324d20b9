# The drawn line

The delay line (the injection multiplexer, four stages, five tap buffers and the line's own MOS capacitors) is
drawn in Magic by `layout/line.tcl` and the tile scripts beside it, run by `make layout`. The GDS goes to
`build/layout/` and is never committed. `signoff/line.toml` checks it on its own (Magic's full rules and the kit's
KLayout deck, LVS by Magic and netgen, capacitance-only extraction, the ring bench `line_ring`), and
`signoff/mdll.toml` simulates the same extraction in every line and loop bench.

![the drawn line](layout.png)

## Floorplan

The line is 95.8 x 102.2 um (9789 um2 with its guard rings). From the bottom up:

- the tap row: a tap buffer under each stage, its input straight below the stage's output, and the dummy tap on
  REFB under the multiplexer with its two 10 fF MOS loads at its left;
- the channel: the ring's hops and the multiplexer's nets on metal3, six levels 1 um apart;
- the stage row: the multiplexer at the left, then the stages in the order 1, 4, 2, 3, so that every hop
  (S1 to stage 2, S2 to stage 3, S3 to stage 4, S4 back to the multiplexer's B) spans two slots. Laid 1, 2, 3, 4,
  stage 4 alone would drive a wire four slots long. Each hop's track is stretched to the longest one's length;
- the VBN and VBPF decoupling capacitors at the right end, on the bias rails.

A p-tap ring on VSS and an n-tap ring in its own well on VDD go round the whole line. Every port ends outside both
rings: the code bits at the top edge on metal2 (they enter each stage at its top, at the fine legs, far from v1),
the taps at the bottom edge on metal2, REFB, SEL, INA and INB at the left edge on metal3, VBN and VBPF at the right
edge on metal3.

| Tile | Size (um) | Layout |
|---|---|---|
| dcell (kf1, kf3) | 16.0 x 82.4 | signal devices at the bottom as bare rows on shared gate lines, v1 on local interconnect; the local diodes and their decoupling above; the fine legs in 16 rows of 8 units at the top |
| mux_front | 8.96 x 11.5 | the A side the mirror image of the B side about Y, the select inverter at the far left |
| tap_buf | 10.97 x 4.3 | one row; the OUT path to the right of the input inverter, the OUTB path its mirror to the left |

VBN and VBPF run across the stages on metal3 rails, each between two shields on its own supply (VSS beside VBN,
VDD beside VBPF), and each has a 100 fF MOS capacitor at the line's end (line_loads).

## Extraction

`make layout` runs Magic's extraction through `signoff extract` (it matches the schematic and names every net as
the schematic does, `xd2_v1` for `xd2`'s v1) and merges the parallel fingers into one instance each with m and
their mean junction areas (`layout/merge_fingers.py`). The merged netlist has the same nets and capacitors and
gives the same period to 0.1 ps, and a 14 ns ring run takes 12 s on it against 62 s on Magic's 1307 separate
fingers. The sign-off simulates it through the cell's `extracted` key.

The wiring on the ring's nodes (sum of every capacitor on the net in build/extracted/line.spice, the layout of
this commit):

| Net | Extracted (fF) | Schematic stand-in before the layout (fF) |
|---|---|---|
| S1, S2, S3, S4 | 9.43, 9.40, 9.51, 9.54 | 2 each |
| Y1 | 5.84 | 2 |
| REFB | 9.53 | 2 |
| INA, INB | 6.38, 6.37 | none |
| SEL | 6.99 | none |
| v1 of each stage | 1.88 to 1.89 | none |

About 6 to 7 fF of each stage output is the channel's (its coupling to VSS, VDD and the neighbouring hops); the
rest is the tiles'. Each hop's track is trimmed from the extraction so that the four stage outputs carry equal
wire (R10), and REFB's track runs longer than S4's so that REFB carries what S4 does. The line's whole wiring is
1506 fF (signoff's pex figure in the CI of b78fe16), most of it on the supplies and on VBPF's 504 unit gates.

The multiplexer's select inverter is three times minimum in the drawn line: at minimum size selb's wire (6.1 fF,
2.3 of it beside SEL) opened the select window late, and the model's injection excess at tt, N = 8 read 94.6 ps
against 6.0 with the larger inverter ('Attempts at the row spe').

The supplies: each row's VDD rail reaches the VDD ring through bridges of three cuts at both ends, the stages'
metal3 VSS and VDD shields are tied to their rings at both ends, and each stage's VDD trunk is 0.39 um wide. The
sign-off extracts capacitance only; the review's RC extraction of the layout before these repairs ran 19% slower
(review L0, layout_rc on the pending list).

## What the extraction changed

The ring bench at 800 MHz (`signoff sim signoff/line.toml line_ring --corner C`, with `--schematic` for the
schematic, which now carries no wire stand-ins; one run each, 2026-12-24), schematic against extracted:

| Corner | Schematic: band, A, tap90 error | Extracted: band, A, tap90 error |
|---|---|---|
| tt | 11, 213, 10.3 ps | 30, 246, 31.6 ps |
| ss | 21, 242, 45.6 ps | fastest code 1450.8 ps: no 800 MHz |
| ff | 7, 215, 25.2 ps | 17, 219, 21.2 ps |
| sf | 25, 249, 33.2 ps | fastest code 1401.3 ps: no 800 MHz |
| fs | 25, 250, 9.7 ps | fastest code 1507.0 ps: no 800 MHz |

The drawn line is slower than the schematic by about 15 to 25% of the period, and at ss, sf and fs it no longer
reaches 800 MHz, so the rows at N = 8 there have no lock point (signoff/pending). On a scratch deck of the first
drawn line (tt, band 15, all codes 31), each femtofarad on a v1 cost about 19 ps of period and each on a stage
output about 6.4 ps, which is why the tiles were redrawn for their signal nodes ('Design failures'). What is left
is physical: the stage output drives the next stage's switches, a tap and some 30 um of channel, and the cell's
fixed delay at ss was already at the edge on the schematic (delay-cell note, 'Speed at ss').
