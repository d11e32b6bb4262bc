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
* The keeper holds the switch diode on 10 nA while the PMOS pair takes the whole tail at a low
* input, so that SWD, SWX and TAILN carry a defined current there instead of resting on leakage.
XKSW SWD IBP VDD VDD sg13_hv_pmos w=0.4u l=40u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; 10 nA, 1/100 of the reference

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
* Each pair has two sense fingers a side. A PMOS pair rectifier (YU, YD) passes the larger
* side's current only beyond 4 times the smaller side's, about 50 mV of input, so the boost
* is off at balance. The NMOS pair compares at the level shifts (PU, PD) in the same way.
* Keepers hold every sense diode and level shift on a defined current when its pair is
* switched off, and every off node rests at a rail through a conducting device.
XSPIU DPI INP TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPID YD INP TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPNU YU INN TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSPND DPN INN TAILP TAILP sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNIU PU INP TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNID EPI INP TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNNU EPN INN TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSNND PD INN TAILN VSS sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* sense diodes and their keepers
XNDI DPI DPI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XNDN DPN DPN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPDI EPI EPI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPDN EPN EPN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XKDI DPI IBP VDD VDD sg13_hv_pmos w=0.4u l=40u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; 10 nA, 1/100 of the reference
XKDN DPN IBP VDD VDD sg13_hv_pmos w=0.4u l=40u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
XKEI EPI IBN VSS VSS sg13_hv_nmos w=0.4u l=40u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
XKEN EPN IBN VSS VSS sg13_hv_nmos w=0.4u l=40u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* PMOS pair rectifiers
XRUT YU DPI VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; threshold at 4 times the other side
XRUD YU YU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small, so YU turns on in tens of ns
XRDT YD DPN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XRDD YD YD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LEVEL SHIFTS
* Each takes its PMOS pair rectifier at 4 times and the NMOS pair's sense finger directly,
* against 4 times the NMOS pair's other side and a 50 nA keeper.
XQUX PU YU VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XQUT PU EPN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XQUB PU IBP VDD VDD sg13_hv_pmos w=0.4u l=8u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; 50 nA
XQUD PU PU VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XQDX PD YD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XQDT PD EPI VDD VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XQDB PD IBP VDD VDD sg13_hv_pmos w=0.4u l=8u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; 50 nA
XQDD PD PD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* UPWARD DRIVER
XWUX QU PU VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; x8, so QU carries several uA
XWUD QU QU VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XWUB QU IBN VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; 0.2 uA bleeder

* DOWNWARD DRIVER
* RD's keeper has its gate on VSS rather than on IBP. While the bias is still starting,
* IBP can sit near VDD, and an IBP keeper would then leave RD to be pulled low, which
* turns the whole downward boost on and stalls the operating point search.
XVDX QD PD VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; x4
XVDD QD QD VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XVDB QD IBN VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; 0.2 uA bleeder
XWDX RD QD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; x2
XWDD RD RD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XWDB RD VSS VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; about 0.5 uA, bias-free

* BOOST OUTPUTS
* Each boost output drives both output gates alike, since the floating control passes only
* a few uA from one gate to the other and a Miller capacitor would drag the undriven gate
* into shoot-through. The drivers give more than the limiters, so the limiters set the
* boost. Each gate has its own limiter, so that the boost never ties GP to GN.
XBUP1 GP QU LUP1 VSS sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XBUP2 GN QU LUP2 VSS sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XLUP1 LUP1 IBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u ; 10 uA, 7 uA at -40 C
XLUP2 LUP2 IBN VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=11.6p ad=11.6p ps=80.58u pd=80.58u
XBDN1 GP RD LDN1 VDD sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XBDN2 GN RD LDN2 VDD sg13_hv_pmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u
XLDN1 LDN1 IBP VDD VDD sg13_hv_pmos w=28u l=4u ng=4 as=8.12p ad=8.12p ps=56.58u pd=56.58u ; 7 uA, 5 uA at -40 C, on top of the folding branch's 3 uA
XLDN2 LDN2 IBP VDD VDD sg13_hv_pmos w=28u l=4u ng=4 as=8.12p ad=8.12p ps=56.58u pd=56.58u

.ends amp_a1
