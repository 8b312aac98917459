* pre-track switch
.subckt pretrack avdd vss on on_b vin vout

* Weak transmission gate that brings the top node to the input ahead of the bootstrapped
* switch, and holds it there through power-down. Closed at once, the bootstrapped switch moves
* the top node within a few ns and the array's plates follow it by about a third of the step
* before their drivers restore them. Through about 10 kohm the top node settles with a time
* constant near 70 ns on the 9.5 pF array, slow against the drivers' 4 ns.
xn vout on vin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.15 um keeps the hold leakage near 0.1 nA, 0.01 mV over a conversion
xp vout on_b vin avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ low threshold for high inputs at -40 C; its gate at avdd leaves it far off in hold
.ends pretrack
