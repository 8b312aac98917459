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
* The rising trackb passes through a window where both devices of trackd are nearly
* off, and their gate-drain capacitance then lifts trackd above avdd (17 mV with the
* regular nfet and 20 fF at ss_1v62_m40C_rclow). The LVT nfet closes that window
* early and 76 fF dilutes what is left. An LVT pfet closes it from the other side but
* leaks 0.74 uA in hold at ff_1v98_125C.
xtrackdp trackd trackb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off in hold, l=0.35 for leakage
xtrackdn trackd trackb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 keeps the fall of trackd on 76 fF as fast as before
xtrackdcap trackd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, slows trackd, whose edges kick pgate and bottom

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
xtopgate gate pgate top top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow, see the kick below
xbottomin bottom gate vin bulk sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom follows vin within 1 ns
xpgateup pgate trackd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.35 slows pgate, see the kick below; still wins over xpgatehold
xpgatewait pgate mid avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds pgate at avdd until mid rises

* Kick after the gate pre-charge
* mid pre-charges the gate through xcascode before top is connected. Connecting top
* first shares the boost charge with mid and loses 0.18 V at ss_1v62_m40C. xpgatehold
* kicks pgate down onto bottom once the pre-charged gate turns it on and xpgatewait
* has let go. A series kick path gated by trackd and ready never came first at any
* corner, and the rising bottom under its trackd-gated device lifted trackd 15 mV
* above avdd, so it was taken out.
* When the gate joins top, top drops and pushes bottom below vss through the boost
* capacitor. The long xtopgate spreads that drop over a few ns and keeps bottom within
* 5 mV of vss, where a 1 um xtopgate let it reach 13 mV.
* At the end of track pgate swings from vin to avdd, and the channels of xpgatehold
* and xtopgate couple that swing into the gate. At 0 V in, where the pre-charge leaves
* the gate at 0.97 avdd, a 0.3 ns swing and the 2 um xpgatehold lifted the gate to
* 1.994 V at ff_1v98_125C. The 1 um xpgatehold halves its area, and the longer xpgateup
* gives the slow xtopgate time to share the rest with top before it turns off.
xpgatehold pgate gate bottom bulk sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, pulls pgate to vin in track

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
xmidcap mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF, dilutes the boost that the cascode drain junction couples into mid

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
* notready falls once mid is near avdd and releases bottom. A 2 um xwaitn coupled the
* fast fall of mid into notready through its channel and pushed notready 0.1 to 0.18 V
* below vss; 1 um and the capacitor keep it small.
xwaitp notready mid avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ LVT and strong against xwaitn, off only in track
xwaitn notready mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips with mid near avdd
xwaitcap notready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF
.ends bootstrap
