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
| S1, S2, S3, S4 | 9.54, 9.40, 9.49, 10.00 | 2 each |
| Y1 | 5.91 | 2 |
| YDA, YDB (the dummy stage inputs) | 6.32, 7.36 | none |
| REFB | 9.76 | 2 |
| INA, INB | 6.22, 6.36 | none |
| SEL, selb | 6.98, 7.47 | none |
| v1 of each stage | 1.88 to 1.89 | none |

About 6 to 7 fF of each stage output is the channel's (its coupling to VSS, VDD and the neighbouring hops); the
rest is the tiles'. Each hop's track is trimmed from the extraction so that the four stage outputs carry equal
wire (R10), and REFB's track runs longer than S4's so that REFB carries what S4 does. The line's whole wiring is
about 1510 fF, most of it on the supplies and on VBPF's 504 unit gates.

The multiplexer's select inverter is 4.5 times minimum in the drawn line: at minimum size selb's wire (about
6 fF, a third of it beside SEL) opened the select window late, and the model's injection excess at tt, N = 8 read
94.6 ps against 6.0 at three times minimum ('Attempts at the row spe'); at three times selb still rose after INB's
next fall had begun (review R31).

## The injected edge (review R30, R31)

In the injected cycle the multiplexer passes INA to Y1 and INB drives the dummy stage input YDB; in the free
cycles the roles swap. Drawn first with the dummies as short stubs, INB saw 1.45 fF less with SEL high and lost
Y1's opposing coupling, and the ring's edge reached the detector 11.5 ps early in the injected cycle (block bench
`make inject`, tt, N = 8). The choice: keep the multiplexer and make its two states alike on the wire, rather
than feed the detector from its own inverters (which adds two cells and a delay the loop's phase would carry):

- a VSS shield on the channel between INB's and INA's tracks (their coupling was 1.33 fF);
- each dummy output runs into the channel on a track of its own, YDB beside S4 as Y1 is, YDA beside REFB. At
  Y1's length YDB carried 6.37 fF against Y1's 5.91 and INB still rose 3.9 ps early: INB's load there also lacks
  Y1's floating share, so YDB's track is 8 um longer (7.36 fF). S4's hop is 3 um shorter for YDB's track beside
  it;
- sel_gen's output inverter and closing pair three times wider and the multiplexer's select inverter 4.5 times
  minimum, so that selb settles before INB's next fall (R31).

`make inject` (benches/inject.py, the injected core deck with the codes at the lock point, three REF cycles read)
on the merge of these changes (commit 53b9507, 2026-12-25), against the review's wants of 1 ps and 50 ps:

| corner, N | S4 -> INB, injected less free (ps) | INA -> Y1 less INB -> Y1 (ps) | selb settled before INB's next fall (ps) | first free cycle's excess (ps) |
|---|---|---|---|---|
| tt, 8 (band 30, A = 252) | -0.73 | -2.99 | 52.8 | 1.36 |
| tt, 6 (band 9, A = 225) | -1.99 | -3.06 | 266.5 | -1.41 |
| ss, 6 (band 17, A = 265) | -0.84 | -3.66 | 90.4 | 1.10 |
| ff, 8 (band 16, A = 271) | -0.95 | -1.56 | 190.6 | -0.86 |
| ff, 6 (band 5, A = 230) | -2.60 | -2.21 | 405.4 | -1.24 |
| sf, 6 (band 21, A = 257) | -2.07 | -5.18 | 198.4 | -1.41 |
| fs, 6 (band 21, A = 504) | -0.88 | -4.76 | 238.6 | -1.30 |

S4 to INB now matches within 1 ps at tt, N = 8, ff, N = 8, ss, N = 6 and fs, N = 6, and within 2.6 ps elsewhere
(fs, N = 6 read at A = 504, the top of the range, where the bench's search ended). selb settles 52.8 ps or more
before INB's next fall at every point, and the first free cycle runs within 1.4 ps of the later ones (15.8 ps long
before, review R31). The margin at tt, N = 8 is the least, and it would not hold at ss with the line as fast as at
tt (156 ps a stage): there SEL falls 29 ps and selb rises 13 ps later than at tt (143.3 and 69.8 ps against 114.2
and 56.7), which leaves about 11 ps by estimate. The multiplexer's own select inverter (57 to 72 ps of it) is the
part that selb driven from sel_gen on its own wire would take out; that is not drawn (sel_window_margin on the
pending list). INA to Y1 stays 1.6 to 5.2 ps faster than INB to Y1: REFB's edge, from REF through ref_buf, falls in
24.7 ps (20 to 80%) against S4's 47.8 ps out of the starved stage, so INA rises in 80.4 ps against INB's 85.9 (tt,
N = 8, a copy of the bench's deck with REFB saved). ref_buf already copies the stage's output devices; its input
edge is REF's own, not a starved node's, and no change to it is made here (inab_paths on the pending list).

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
