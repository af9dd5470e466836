.subckt qdiv cp cn ip in qp qn ib_div vdd vss

* clock bias
* 50 uA diode, 1/10 of a clock device, sets each tail at about 0.5 mA with no clock
Xbias ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 200 fF keeps the leftover clock ripple off the bias
Xbiasdec ib_div vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The clock is ac coupled and the clock devices are the tails. A tail under a clock pair leaves
* no saturation headroom with the clock common mode near vdd-0.3 V and a 0.7 V threshold.
* 150 fF, about five times the clock gate so 85 % of the swing arrives
Xccp cp cpg sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* matches the other side
Xccn cn cng sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 20 kohm, corner near 50 MHz with the coupling cap, far below the clock
Xrbp ib_div cpg vss sky130_fd_pr__res_high_po_0p35 l=19.2
* matches the other side
Xrbn ib_div cng vss sky130_fd_pr__res_high_po_0p35 l=19.2

* master latch, tracks on cp and gives i
* tail, 10x the bias diode
Xmtt mtrack cpg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail, 10x the bias diode
Xmth mhold cng vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 um, full steering with the 0.5 V per side feedback from the slave
Xmdp in qn mtrack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches the other input
Xmdn ip qp mtrack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as the input pair, so hold regenerates as fast as track settles
Xmhp in ip mhold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches the other half
Xmhn ip in mhold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 370 ohm, 0.5 V per side
Xmlp vdd ip vss sky130_fd_pr__res_high_po_2p85 l=2.0
* matches the other half
Xmln vdd in vss sky130_fd_pr__res_high_po_2p85 l=2.0

* slave latch, tracks on cn and gives q
* tail, 10x the bias diode
Xstt strack cng vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail, 10x the bias diode
Xsth shold cpg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same as the master input pair
Xsdp qn ip strack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches the other input
Xsdn qp in strack vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as the master hold pair
Xshp qn qp shold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches the other half
Xshn qp qn shold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as the master load
Xslp vdd qp vss sky130_fd_pr__res_high_po_2p85 l=2.0
* matches the other half
Xsln vdd qn vss sky130_fd_pr__res_high_po_2p85 l=2.0

* wire load estimate
Cwcpg cpg vss 3f
Cwcng cng vss 3f
Cwip ip vss 6f
Cwin in vss 6f
Cwqp qp vss 6f
Cwqn qn vss 6f
Cwmt mtrack vss 2f
Cwmh mhold vss 2f
Cwst strack vss 2f
Cwsh shold vss 2f
.ends
