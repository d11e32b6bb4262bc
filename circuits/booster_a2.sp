.subckt booster_a2 INP INN OUT IBA VDDB VSSB

* REFERENCE
* IBA brings 20 nA, so every unit copy below carries 10 nA.
XMB0A IBA IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ reference diode
XMB0B IBA IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ reference diode
XMBP BP IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ feeds the PMOS reference
XMPB BP BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ PMOS reference diode
XMBR1 VG1 IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ replica bias
XMBR4 VG4 IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ replica bias
XMPR2 VG2 BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ replica bias
XMPR3 VG3 BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ replica bias
XMBT1 D1 IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ threshold, equal to the replica current
XMBT4 D4 IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ threshold
XMPT2 D2 BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ threshold
XMPT3 D3 BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ threshold

* SENSING
* Each sensor shares its gate with a replica three times its size whose source sits on the
* other input, so it carries a third of the replica current times exp(dVs/UT), dVs being source minus replica source.
* Crossing the equal threshold then takes ln(3) UT, about 28 mV at 27 C.
XR1A VG1 VG1 INN VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range source
XR1B VG1 VG1 INN VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range source
XR1C VG1 VG1 INN VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range source
XS1 D1 VG1 INP VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ sensor, high range source
XR2A VG2 VG2 INP VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range source
XR2B VG2 VG2 INP VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range source
XR2C VG2 VG2 INP VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range source
XS2 D2 VG2 INN VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ sensor, low range source
XR3A VG3 VG3 INN VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range sink
XR3B VG3 VG3 INN VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range sink
XR3C VG3 VG3 INN VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, low range sink
XS3 D3 VG3 INP VSSB sg13_hv_nmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ sensor, low range sink
XR4A VG4 VG4 INP VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range sink
XR4B VG4 VG4 INP VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range sink
XR4C VG4 VG4 INP VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica, high range sink
XS4 D4 VG4 INN VDDB sg13_hv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ sensor, high range sink
* The replica gates follow their input through these capacitors, since 10 nA alone would
* slew them far slower than the inputs move, and a gate left to its replica alone would
* drop the sensor's INN side above a few hundred kHz and cost A2 its phase margin.
XCG1 VG1 INN cap_cmim w=36.5u l=36.5u
XCG2 VG2 INP cap_cmim w=36.5u l=36.5u
XCG3 VG3 INN cap_cmim w=36.5u l=36.5u
XCG4 VG4 INP cap_cmim w=36.5u l=36.5u

* SOURCE HALF
XMD1 D1 D1 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN1 GP D1 VSSB VSSB sg13_hv_nmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u $ x5
XMD2 D2 D2 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP2 D5 D2 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMD5 D5 D5 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN5 GP D5 VSSB VSSB sg13_hv_nmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u $ x5
XMPD GP GP VDDB VDDB sg13_hv_pmos w=12u l=0.5u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u $ output mirror diode
XMPO OUT GP VDDB VDDB sg13_hv_pmos w=240u l=0.5u ng=24 as=69.6p ad=69.6p ps=493.92u pd=493.92u $ x20, 1.5 mA at ss_3v0_105
XCMP OUT GP cap_cmim w=58u l=58u

* SINK HALF
XMD3 D3 D3 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP3 GN D3 VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u $ x5
XMD4 D4 D4 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN4 D6 D4 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMD6 D6 D6 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP6 GN D6 VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u $ x5
XMND GN GN VSSB VSSB sg13_hv_nmos w=4.8u l=0.5u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ output mirror diode
XMNO OUT GN VSSB VSSB sg13_hv_nmos w=96u l=0.5u ng=12 as=27.84p ad=27.84p ps=198.96u pd=198.96u $ x20
XCMN OUT GN cap_cmim w=58u l=58u

* CROSS CLAMPS
* Either half, once on, holds the other half's output gate at its rail, so that the
* Miller current of the idle half cannot turn it on against the active one.
XKN1 GN D1 VSSB VSSB sg13_hv_nmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XKN5 GN D5 VSSB VSSB sg13_hv_nmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XKP3 GP D3 VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u
XKP6 GP D6 VDDB VDDB sg13_hv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u

* IDLE CLAMPS
* An idle half's output gate is held at its rail, so that the Miller current of an
* edge that it does not drive cannot turn it on. The clamp lets go once that half's
* request passes 2.5 nA, well below its first microampere of output.
XMYPS YP IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMY2 YP D2 VDDB VDDB sg13_hv_pmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u $ x4, lets go at 2.5 nA
XMY1 D8 D1 VSSB VSSB sg13_hv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u $ x4
XMD8 D8 D8 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMY8 YP D8 VDDB VDDB sg13_hv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMCP GP YP VDDB VDDB sg13_hv_pmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMYNS YN BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMY4 YN D4 VSSB VSSB sg13_hv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u $ x4
XMY3 D7 D3 VDDB VDDB sg13_hv_pmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u $ x4
XMD7 D7 D7 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMY7 YN D7 VSSB VSSB sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMCN GN YN VSSB VSSB sg13_hv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 10 nA keepers return a gate to its rail while the request dies away, so that the
* clamp no longer kicks the line through the Miller capacitor when it closes.
XMKP GP BP VDDB VDDB sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMKN GN IBA VSSB VSSB sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends booster_a2
