.subckt fg_cell FG CG VWP NS SI DI SB DB SR DR VSS

* injector, short L: about 12 uA at Vsg 1.55 V (tt), sets the injection rate
XMINJ DI FG SI VWP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias FET in its own well on NS, no body effect; half the read FET's L/W at
* 10x its current gives Vsg about 0.2 V above the read FET
XMBIAS DB FG SB NS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read FET: Vsg about 1.1 V at 100 nA, long L for matching and low gm/I
XMREAD DR FG SR VWP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control gate: FG is the top plate, about 340 fF for k near 0.9
XCCG FG CG sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9

.ends fg_cell
