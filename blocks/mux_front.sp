* mux_front: stage 1's input. A (REFB) and B (FB, stage 4's output) each through one identical inverter (INA, INB:
* the phase detector compares these two nodes, where the injection race happens); SEL = 1 passes INA to Y, SEL = 0
* passes INB. With the following dcell, P0 follows REF (SEL = 1) or NOT FB (SEL = 0).
* Balanced: each inverter output always drives exactly one transmission gate into a stage input, the real one (Y) or
* a dummy (YDA, YDB: the same gate load as Y). Without the dummies INA drove Y during every
* select window while INB drove nothing, so the detector compared a loaded edge with an unloaded one: the loop at
* tt measured 26 ps of static phase error from that alone.
.subckt mux_front A B SEL Y INA INB VDD VSS
* input inverters: gate load 4.5 um, the same as a dcell input (W 1.5 + 3), so FB and REFB see a stage's load (R10)
XNA INA A VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA INA A VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB INB B VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB INB B VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* select inverter: SELB for the transmission gates; 4.5 times minimum: at minimum size selb's drawn wire (6 fF,
* beside SEL) made the window open late and the injected cycle ran 95 ps long at tt, N = 8 (model's excess, 6 ps
* here); at three times, selb settled after INB's next fall had begun (review R31)
XNS selb SEL VSS VSS sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
XPS selb SEL VDD VDD sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
* transmission gates into Y (the stage 1 dcell input, 4.5 um of gate): W 2 + 4 keeps the gate's resistance
* below the inverters' so the pass adds little delay; N lvt for speed at ss
XTNA INA SEL  Y VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPA INA selb Y VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB INB selb Y VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPB INB SEL  Y VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates, on in the opposite state: INA drives YDA while SEL = 0, INB drives YDB while SEL = 1
XDNA INA selb YDA VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPA INA SEL  YDA VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNB INB SEL  YDB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPB INB selb YDB VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy stage inputs: the gate area and devices of a dcell input (XSN 1.5 lvt, XSP 3 um); in the layout each
* dummy output runs on into the line's channel on a track of Y1's length (YDB beside S4, as Y1 is), and no wire
* stand-in remains here
XLNA VSS YDA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPA VDD YDA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNB VSS YDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPB VDD YDB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends mux_front
