.subckt column_switch LINE COL SEL VDD VSS

* SELECT INVERTER
XMIP SELN SEL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; drives only XMP's gate
XMIN SELN SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* TRANSMISSION GATE
XMN LINE SEL COL VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; with XMP, under 2 kohm over the range at the slow corners
XMP LINE SELN COL VDD sg13_hv_pmos w=6u l=0.4u ng=2 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; no wider, to keep injection under 1 mV

* WIRE LOADS
* estimate
CWS SELN VSS 5f
.ends column_switch
