* gp_decap
.subckt gp_decap vdd vss

* nfet_01v8 in strong inversion, gate on vdd, drain, source and body on vss: one device a row
* of 40 fingers of 6.6 um, 7392 um2 of gate in all. l = 2 um keeps the channel's own time
* constant near 10 ps, its distributed resistance (about a twelfth of the drain-source
* resistance, fed from both ends) near 0.2 ohm for the whole bank against 2 ohm of reactance at
* 1.5 GHz; it grows as l squared, and shorter gates lose more of each row to the contacts
xdc0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc12 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
xdc13 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=264 l=2 nf=40 ad=43.56 as=45.474 pd=13.2 ps=26.98
.ends gp_decap
