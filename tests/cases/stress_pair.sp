* two thin-oxide devices under one subcircuit
.subckt pair a b c vss
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 c b a a sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rkeep a vss 1meg
.ends pair
.include missing_kit_models_are_skipped/sky130_fd_pr/models.spice
x1 n1 n2 n3 0 pair
.control
tran 1n 2n
.endc
.end
