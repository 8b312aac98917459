* bootstrapped sampling switch
.subckt bootstrap avdd vss track vin vout

* Track input filter
* About 20 kohm and 76 fF slow the 100 ps track edge to 1.5 ns, so the internal
* nodes overshoot their rails by about 2 % instead of 8 %. The switch opens 4 to 10 ns
* after the falling track edge, alike on both sides.
xtrackres track trackslow vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 58 squares of high_po
xtrackcap trackslow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one DAC unit, 76 fF

* Track inverter
xinvp trackb trackslow avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, small Miller kick, off only in track
xinvn trackb trackslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates

* Main switch
* The bulk follows vin in track, so Ron has no body effect and the gate sees avdd
* to its bulk. The p-well sits in a deep n-well tied to avdd.
xmain vout gate vin bulk sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 120 to 270 ohm at 1.33 to 1.70 V of boost, vout on the shared drain keeps 4.5 fF

* Boost capacitor
* The boost reaches 0.87 avdd (1.41 V) at ss_1v62_m40C with high MIM. More would push
* the cascode drain above avdd there, less would lose Ron at 125 C with low MIM.
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF, set by the Ron and cascode limits

* Recharge in hold
xcharge top gate avdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ recharges top in 20 ns, l=0.35 keeps the boost from leaking in track
xbottom0 bottom gatelow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ grounds bottom within 1 ns once the gate is low

* Bottom hold until the kick
* The bottom plate stays grounded until mid is near avdd, after the kick has pulled
* pgate down. Released earlier, the pre-charged gate lifts bottom and the kick stalls.
xbottomwait bottom notready bottomlow vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xbottom0
xbottomtrack bottomlow trackslow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xbottom0

* Boost in track
xtopgate gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boosts the gate within 1 ns of the kick, l=0.35 for hold leakage at avdd
xbottomin bottom gate vin bulk sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom follows vin within 1 ns
xpgateup pgate trackslow avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, wins over xpgatehold at the end of track
xpgatewait pgate mid avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds pgate within 15 mV of avdd until mid rises

* Kick after the gate pre-charge
* mid pre-charges the gate through xcascode before top is connected. Connecting top
* first shares the boost charge with mid and loses 0.18 V at ss_1v62_m40C.
xpgatekick kick trackslow bottom vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ pulls pgate down in 1 ns at ss_1v62_m40C
xkickready pgate mid kick vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches xpgatekick
xpgatehold pgate gate bottom bulk sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only holds pgate at vin in track

* Bulk of the input devices
xbulkin bulk gate vin bulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives only the p-well
xbulk0 bulk gatelow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, grounds the p-well after the gate is low

* Gate discharge
* The cascode conducts once mid falls to avdd minus its Vgs, so its drain sees
* vin + boost - avdd + Vgs. A wide LVT device at a few uA keeps that Vgs near 0.6 V
* and the drain at 1.52 V at ss_1v62_m40C with vin = 1.2 V.
xcascode gate avdd mid mid sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lowest Vgs at the discharge current
xdischarge mid trackb dischargetail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little channel charge to kick mid
xdischargetail dischargetail avdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and always on, limits the discharge current
xmidup mid trackb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pre-charges mid and gate in 4 ns, l=0.35 for hold leakage
xmidcap mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, dilutes the edge kicks on mid and gate

* Gate low detector
xlowp gatelow mid avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off only in track
xlown gatelow mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stronger than xlowp, trips at 0.75 to 0.9 V

* Pre-charge done detector
xwaitp notready mid avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ LVT and strong against xwaitn, off only in track
xwaitn notready mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips at 0.96 to 1.5 V, 0.2 V above xkickready
.ends bootstrap
