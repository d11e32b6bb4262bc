.subckt trim_dac TRIMA TRIMB B0 B1 B2 B3 B4 IBT VDD VSS

* REFERENCE
* 33 unit fingers, so that 1 uA at IBT gives a unit current of 30.3 nA
XMREF IBT IBT VDD VDD sg13_hv_pmos w=66u l=8u ng=33 as=19.14p ad=19.14p ps=132.6u pd=132.6u

* BIT INVERTERS
XMIP0 B0N B0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; static, minimum size
XMIN0 B0N B0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIP1 B1N B1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN1 B1N B1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIP2 B2N B2 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN2 B2N B2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIP3 B3N B3 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN3 B3N B3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIP4 B4N B4 VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN4 B4N B4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* WEIGHT 1
XMU0_0 S0 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit: weak inversion, about 3 % sigma
XMSA0 TRIMA B0N S0 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; steers at most 0.5 uA
XMSB0 TRIMB B0 S0 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WEIGHT 2
XMU1_0 S1 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU1_1 S1 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA1 TRIMA B1N S1 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSB1 TRIMB B1 S1 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WEIGHT 4
XMU2_0 S2 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU2_1 S2 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU2_2 S2 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU2_3 S2 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA2 TRIMA B2N S2 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSB2 TRIMB B2 S2 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WEIGHT 8
XMU3_0 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_1 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_2 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_3 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_4 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_5 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_6 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU3_7 S3 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA3 TRIMA B3N S3 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSB3 TRIMB B3 S3 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WEIGHT 16
XMU4_0 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_1 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_2 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_3 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_4 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_5 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_6 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_7 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_8 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_9 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_10 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_11 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_12 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_13 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_14 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMU4_15 S4 IBT VDD VDD sg13_hv_pmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSA4 TRIMA B4N S4 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSB4 TRIMB B4 S4 VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* WIRE LOADS
* estimate
CS0 S0 VSS 5f
CS1 S1 VSS 10f
CS2 S2 VSS 15f
CS3 S3 VSS 20f
CS4 S4 VSS 25f
CTA TRIMA VSS 20f
CTB TRIMB VSS 20f
CTR IBT VSS 20f
.ends trim_dac
