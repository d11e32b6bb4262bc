.subckt amp_a1 INP INN OUT TRIMA TRIMB IBP IBN VDD VSS

* BIAS REFERENCES
XMBP IBP IBP VDD VDD sg13_hv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1 uA in, 0.5 uA a finger
XMBN IBN IBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 1 uA in, 0.5 uA a finger

* cascode gates, Vcp doubles as the current-switch gate
* Vcp must stay stiff. If it sags, as it does while the operating point search loads every node,
* the switch hands the tail to the NMOS pair at a low input, and a false state with the output
* stuck low appears that the search cannot leave.
XMCPS VCP IBN VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 2 uA, for a stiff Vcp
XMCP VCP VCP VDD VDD sg13_hv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; long for VDD-1 V, wide for 2 uA
XMCNF VCN IBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCN VCN VCN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; long and narrow for 0.8 V

* class-AB gate references, replicas of the output devices and the floating pair
XMABF VBNAB IBP VDD VDD sg13_hv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM20R VBNAB VBNAB NAB0 VSS sg13_hv_nmos w=3u l=1u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMNR NAB0 NAB0 VSS VSS sg13_hv_nmos w=30u l=1u ng=3 as=8.7p ad=8.7p ps=60.58u pd=60.58u ; replica of XMN
XMABS VBPAB IBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM19R VBPAB VBPAB PAB0 VDD sg13_hv_pmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMPR PAB0 PAB0 VDD VDD sg13_hv_pmos w=36u l=0.5u ng=3 as=10.4p ad=10.4p ps=72.58u pd=72.58u ; 1/14 of XMP, sets 20 uA quiescent

* INPUT PAIRS
XMTP TAILP IBP VDD VDD sg13_hv_pmos w=22u l=4u ng=11 as=6.38p ad=6.38p ps=44.58u pd=44.58u ; 5.5 uA tail
XM1 TRIMB INP TAILP TAILP sg13_hv_pmos w=200u l=0.5u ng=20 as=58p ad=58p ps=400.58u pd=400.58u ; 100 um2 for offset, weak inversion
XM2 TRIMA INN TAILP TAILP sg13_hv_pmos w=200u l=0.5u ng=20 as=58p ad=58p ps=400.58u pd=400.58u ; 100 um2 for offset, weak inversion
XM3 FUR INP TAILN VSS sg13_hv_nmos w=200u l=1u ng=20 as=58p ad=58p ps=400.58u pd=400.58u ; 200 um2 for offset, weak inversion
XM4 FUL INN TAILN VSS sg13_hv_nmos w=200u l=1u ng=20 as=58p ad=58p ps=400.58u pd=400.58u ; 200 um2 for offset, weak inversion

* current switch, NMOS tail at 7/9 of the switched current for equal gm
XMSW SWD VCP TAILP TAILP sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMSD SWD SWD VSS VSS sg13_hv_nmos w=18u l=6u ng=9 as=5.22p ad=5.22p ps=36.58u pd=36.58u ; long L against Vds error
XMTN TAILN SWD VSS VSS sg13_hv_nmos w=14u l=6u ng=7 as=4.06p ad=4.06p ps=28.58u pd=28.58u ; 7/9 = n_N/n_P at these densities

* The NMOS pair current is added back at the upper folding nodes, so the summing branches
* keep the same current in both input regions and the output quiescent current stays put.
XMSX SWX SWD VSS VSS sg13_hv_nmos w=2u l=6u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMPX SWX SWX VDD VDD sg13_hv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM5X FUL SWX VDD VDD sg13_hv_pmos w=12u l=4u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u
XM6X FUR SWX VDD VDD sg13_hv_pmos w=12u l=4u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u

* FOLDED CASCODE
XM5 FUL IBP VDD VDD sg13_hv_pmos w=12u l=4u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; 3 uA summing branch
XM6 FUR IBP VDD VDD sg13_hv_pmos w=12u l=4u ng=6 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; 3 uA summing branch
XM7 NB VCP FUL VDD sg13_hv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM8 GP VCP FUR VDD sg13_hv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XM11 NB VCN TRIMA VSS sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XM12 GN VCN TRIMB VSS sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XM9 TRIMA NB VSS VSS sg13_hv_nmos w=20u l=4u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u ; strong inversion for low offset
XM10 TRIMB NB VSS VSS sg13_hv_nmos w=20u l=4u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u ; strong inversion for low offset

* FLOATING CLASS-AB CONTROL
XM19 GN VBPAB GP VDD sg13_hv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM20 GP VBNAB GN VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* OUTPUT STAGE
XMP OUT GP VDD VDD sg13_hv_pmos w=500u l=0.5u ng=50 as=145p ad=145p ps=1000.6u pd=1000.6u ; 1.2 mA peak, weak inversion at 20 uA
XMN OUT GN VSS VSS sg13_hv_nmos w=400u l=1u ng=40 as=116p ad=116p ps=800.58u pd=800.58u ; L=1u keeps DIBL off the quiescent current
XCC1 OUT GP cap_cmim w=40u l=40u ; 2.4 pF
XCC2 OUT GN cap_cmim w=40u l=40u ; 2.4 pF

* SLEW BOOST
* Two sense fingers a side on each pair. A node passes the larger side's current only beyond
* 8 times the smaller side's (70 to 90 mV of input), so the boost is off at balance, and
* each boost gate is pulled off actively by whichever pair is on. The ratio stays at 8
* because the tail node's ramp, coupled through the sense drain junctions, would hold a
* larger one off during the rising step.
XSPI1 DPI INP TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPI2 YDN INP TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPN1 DPN INN TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPN2 YUP INN TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNI1 EPI INP TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNI2 ZUP INP TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNN1 EPN INN TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNN2 ZDN INN TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* sense references
XNDI DPI DPI VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNDN DPN DPN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPDI EPI EPI VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPDN EPN EPN VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNPX PPX DPN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPPX PPX PPX VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPNX NNX EPN VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNNX NNX NNX VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* upward node, NMOS pair side mirrored in at twice its size
XNKI YUP DPI VSS VSS sg13_hv_nmos w=2.4u l=0.5u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
XNKX YUP NNX VSS VSS sg13_hv_nmos w=4.8u l=0.5u ng=2 as=1.39p ad=1.39p ps=10.18u pd=10.18u
XPUP ZUP ZUP VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XPUX YUP ZUP VDD VDD sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XNUP YUP YUP VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; about 1:1000 into the boost outputs

* downward node, PMOS pair side mirrored in at twice its size
XPKI ZDN EPI VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
XPKX ZDN PPX VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=2 as=1.39p ad=1.39p ps=10.18u pd=10.18u
XNDO YDN YDN VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNDX ZDN YDN VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPDO ZDN ZDN VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 1:200 into the boost outputs

* Each boost output drives both output gates alike, since the floating control passes only
* a few uA from one gate to the other and a Miller capacitor would drag the undriven gate
* into shoot-through. The limiters hold the boost near 40 uA, because the tail node
* discharge on a falling step would otherwise drive it past 100 uA.
XBUP1 GP YUP LUP VSS sg13_hv_nmos w=40u l=1u ng=2 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XBUP2 GN YUP LUP VSS sg13_hv_nmos w=40u l=1u ng=2 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XLUP LUP IBN VSS VSS sg13_hv_nmos w=60u l=1u ng=6 as=17.4p ad=17.4p ps=120.6u pd=120.6u ; about 50 uA
XBDN1 GP ZDN LDN VDD sg13_hv_pmos w=30u l=1u ng=2 as=8.7p ad=8.7p ps=60.58u pd=60.58u
XBDN2 GN ZDN LDN VDD sg13_hv_pmos w=30u l=1u ng=2 as=8.7p ad=8.7p ps=60.58u pd=60.58u
XLDN LDN IBP VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u ; about 50 uA

* WIRING
* estimate
CW1 OUT VSS 100f
CW2 GP VSS 20f
CW3 GN VSS 20f
CW4 TRIMA VSS 30f
CW5 TRIMB VSS 30f
CW6 FUL VSS 20f
CW7 FUR VSS 20f
CW8 TAILP VSS 30f
CW9 TAILN VSS 30f

.ends amp_a1
