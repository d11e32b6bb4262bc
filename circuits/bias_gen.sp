.subckt bias_gen IBP IBN IBT IBA VDD VSS

* CORE PMOS MIRROR
XM3 VBP VBP VDD VDD sg13_hv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; long and wide for mirror matching
XM4 VBNC VBP VDD VDD sg13_hv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* CORE NMOS, REFERENCE SIDE
* Stacked diodes set VBN (mirror gate) and VBNC (cascode gate), so every cascoded
* NMOS below holds its lower drain near VBN, as XM1A and XM1B do.
XM1CA VBNC VBNC VBN VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM1CB VBNC VBNC VBN VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM1A VBN VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; unit: weak inversion at 0.5 uA
XM1B VBN VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* CORE NMOS, DEGENERATED SIDE
XM2CA VBP VBNC N2D VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2CB VBP VBNC N2D VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2A N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; eight units against two, K = 4
XM2B N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2C N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2D N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2E N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2F N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2G N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM2H N2D VBN N2S VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XRS N2S VSS VSS rppd w=1u l=169u b=0 m=1 ; n UT ln(4) over 1 uA, about 44 kohm

* START-UP
* The pull-up is always on and XMSS holds SU low once the core runs, so XMSU is off
* after start. It senses the core at DC, so a slow ramp or a dip restarts it. The
* pull-up is one long device: the inner nodes of a chain of four rested on so little
* current that the operating point search lost the start-up there and stopped at ss,
* 3.0 V, 105 C.
XMSP SU VSS VDD VDD sg13_hv_pmos w=0.3u l=200u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; about 0.15 uA, one device with no inner nodes
XMSS SU VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; sinks 0.5 uA, three times the pull-up
XMSU VBP SU VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; a few uA of kick, pA when off

* IBP SINK
XMPA NPD VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPB NPD VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPCA IBP VBNC NPD VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMPCB IBP VBNC NPD VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* IBT SINK
XMTA NTD VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMTB NTD VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMTCA IBT VBNC NTD VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMTCB IBT VBNC NTD VSS sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* IBN AND IBA SOURCES
XMN IBN VBP VDD VDD sg13_hv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMA IBA VBP VDD VDD sg13_hv_pmos w=1u l=20u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1/20 of the unit, about 50 nA

* WIRE LOADS
* estimate
CWP VBP VDD 20f
CWN VBN VSS 20f
CWC VBNC VSS 20f
.ends bias_gen
