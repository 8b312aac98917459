* bootstrapped sampling switch
.subckt bootstrap avdd vss track vin vout

* Track input filter
* About 20 kohm and 76 fF slow the 100 ps track edge to 1.5 ns. Every logic node below
* sees a slewed edge and carries a small MIM, so that the Miller kicks of its own
* inverter and of the gates it drives stay at about 1 % of avdd.
xtrackres track trackslow vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 58 squares of high_po
xtrackcap trackslow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF

* Track inverter, and its copy for the devices that must switch on the same edge
* trackb starts the discharge at the end of track. trackd falls right after it and
* releases pgate at once, so the gate is cut from the boost capacitor before the
* discharge reaches it, at every input. Released on trackslow, pgate rose 2 to 4 ns
* later and held the gate on the boost capacitor at low inputs.
xinvp trackb trackslow avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvn trackb trackslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xtrackbcap trackb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, slows trackb
xtrackdp trackd trackb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in hold, l=0.35 for leakage
xtrackdn trackd trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xtrackdcap trackd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, slows trackd, whose edges kick pgate and bottom

* Main switch
* The bulk follows vin in track, so Ron has no body effect and the gate sees avdd
* to its bulk. The p-well sits in a deep n-well tied to avdd.
xmain vout gate vin bulk sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ vout on the shared drain keeps 4 fF on vout

* Boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 167 fF, set by the Ron and cascode limits

* Recharge in hold
xcharge top gate avdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 keeps the boost from leaking in track
xbottom0 bottom gatelow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ grounds bottom once the gate is low

* Bottom hold until the kick
* The bottom plate stays grounded until mid is near avdd, after the kick has pulled
* pgate down. Released earlier, the pre-charged gate lifts bottom and the kick stalls.
* xbottomkeep holds bottomlow in hold, where it floated between its two devices and
* was kicked 0.1 V below vss.
xbottomwait bottom notready bottomlow vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xbottom0
xbottomtrack bottomlow trackslow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xbottom0
xbottomkeep bottomlow trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, on only in hold

* Boost in track
xtopgate gate pgate top top sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.35 for hold leakage at avdd
xbottomin bottom gate vin bulk sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom follows vin within 1 ns
xpgateup pgate trackd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, wins over xpgatehold at the end of track
xpgatewait pgate mid avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds pgate at avdd until mid rises

* Kick after the gate pre-charge
* mid pre-charges the gate through xcascode before top is connected. Connecting top
* first shares the boost charge with mid and loses 0.18 V at ss_1v62_m40C. The kick
* waits for ready, the inverse of notready: kicked on mid itself, it came while the
* gate was still at 0.95 V, and the 0.16 V drop of top when the gate joined it
* pushed bottom 30 mV below vss through the boost capacitor.
* xkickhold ties the kick node to bottom in hold, where it floated and was kicked
* above avdd by the rising trackd.
xpgatekick kick trackd bottom vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xkickready pgate ready kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little Cgd from the rising pgate onto ready
xkickhold kick gatelow bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, on only in hold
xpgatehold pgate gate bottom bulk sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only holds pgate at vin in track

* Bulk of the input devices
xbulkin bulk gate vin bulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives only the p-well
xbulk0 bulk gatelow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, grounds the p-well after the gate is low
xbulkcap bulk vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, dilutes the kick of the falling gate on the floating p-well

* Gate discharge, limited branch
* The cascode conducts once mid falls to avdd minus its Vgs, so its drain sees
* vin + boost - avdd + Vgs. The tail keeps that Vgs small enough for the drain to stay
* inside avdd at 1.2 V in. This branch alone opens the switch at high inputs.
xcascode gate avdd mid mid sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lowest Vgs at the discharge current
xdischarge mid trackb dischargetail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little channel charge to kick mid
xdischargetail dischargetail avdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and always on, limits the discharge current
xmidup mid trackb avdd avdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ pre-charges mid and gate, slow enough to keep the kicks of mid small
xmidcap mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, dilutes the boost that the cascode drain junction couples into mid

* Gate discharge, input-referenced branch
* A low input leaves the gate near the cascode's clamp, where the limited branch must
* also discharge mid, so it opened up to 3.7 ns later than a high input. This pfet,
* gated by bottom (vin), pulls mid fast to vin + |Vtp| and no lower: strong at low
* inputs, off at high ones, and it keeps the cascode's drain-source within
* boost - |Vtp| whatever its strength.
xvinten vtx trackd mid avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in hold
xvintail vss bottom vtx avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source follows vin + |Vtp|

* Gate discharge, end
* Once mid is below the gate-low threshold the gate is under avdd, and mid is pulled
* to vss directly.
xsnap mid gatelow snapx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnapen snapx trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in track, so that mid can rise

* Gate low detector
xlowp gatelow mid avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off only in track
xlown gatelow mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the minimum, holds gatelow against the kicks of the gates it drives

* Pre-charge done detector
* notready falls once mid is near avdd; ready, its inverse, then starts the kick, and
* notready releases bottom when it has fallen further. A 2 um xwaitn coupled the fast
* fall of mid into notready through its channel and pushed notready 0.1 to 0.18 V
* below vss; 1 um and the capacitor keep it small.
xwaitp notready mid avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ LVT and strong against xwaitn, off only in track
xwaitn notready mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips above xkickready
xwaitcap notready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF
xreadyp ready notready avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in hold, l=0.35 for leakage
xreadyn ready notready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreadycap ready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF, holds ready against the rising pgate at the end of track
.ends bootstrap
