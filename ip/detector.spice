* saruwb test-mode detector

.subckt detector rfout test atest ibd awake vdd vss

* hold test low and make the enables
* The detector runs only while the part is awake, so test is gated with awake.
xpulldown test vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 4 uA
xinvbn onb test gated vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, nand
xgaten gated awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, nand
xinvbp onb test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic, nand
xgatep onb awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic, nand
xinvn on onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinvp on onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

* bias the gate from a replica
xibdswitch ibd on bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 20 uA
xreplica bias bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ copy of detector
xbiasoff bias onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xrbias bias gate vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, far above the 4 GHz gate impedance

* couple the tone and detect
* Put the bottom plate on rfout, so its substrate parasitic loads the driven node and not the gate.
xcdet gate rfout sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF, under the 0.6 pF limit
* Use a long clamp, so it stays near 6 kohm and rfout sees almost the same load with test low.
xgateoff gate onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 6 kohm on
xdet fold gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ moderate inversion, 20 um^2

* fold into the load
xmirrorin fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 20 um^2 for matching
xmirrorout load fold vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=36 ad=104.4 as=110.2 pd=730.44 ps=771.02 $ gain of 18 into a third of the load, so the pin settles faster
xmirroroff fold on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xrload load vss vss sky130_fd_pr__res_high_po_2p85 l=2.26 $ about 400 ohm, gain times load as before, so the slope holds

* filter and drive atest
xrfilter load filtered vss sky130_fd_pr__res_high_po_2p85 l=0.51 $ about 200 ohm, shortest leg, corner near 800 MHz
xcfilter filtered vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xpassn filtered on atest vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 90 ohm with pfet
xpassp filtered onb atest vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 90 ohm with nfet

.ends detector
