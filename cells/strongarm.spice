* strongarm
.subckt strongarm avdd vss clk_cmp inp inn outp outn

* clock inverter
* drives the tail and four reset gates, about 4 fF, in well under 1 ns
xckp clkb clk_cmp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet width, the usual mobility ratio
xckn clkb clk_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail
* narrow and longer than minimum so that it limits the pair to 15 to 80 uA over the corners, which
* keeps the pair at gm/ID 7 to 16 and stretches the integration that sets the noise
xtail ts clkb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 4 fF of gate a side keeps the preamp pole above 20 MHz; gm of the pair against the noise budget
xinp dia inp ts avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dib inn ts avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration capacitors
* 10 fF a side lengthens the integration so that input noise stays near 0.4 mV at ff_1v98_125C
xcda dia vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcdb dib vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* cross-coupled pair
* In the table that sizing/latch.py makes at ss_1v62_125C, 1 um decides 60 uV in 2.53 ns with a
* regeneration constant of 104 ps, within 0.02 ns of the fastest width. Wider adds more load than gain.
xcpa xa xb dia avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpb xb xa dib avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as the pfets, which keeps the trip point of the pair low and the nodes light
xcna xa xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnb xb xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* minimum width, since reset has half a clock period to empty 15 fF
xrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrda dia clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdb dib clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* They give xa and xb the same load whatever the latch below holds. Loading the latch nodes with the
* set-reset gates directly left a memory of the last decision larger than a 60 uV input.
xixan xab xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for a balanced trip point
xixap xab xa avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xixbn xbb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xixbp xbb xb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set-reset latch
* NAND pair holding the decision through reset, minimum devices for a 5 fF load
xnoutp1 outp xbb outpm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoutp2 outpm outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoutp1 outp xbb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoutp2 outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoutn1 outn xab outnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoutn2 outnm outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoutn1 outn xab avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpoutn2 outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
