.subckt buffer_core VIN FB A1OUT A2OUT OUT TRIMA TRIMB IB_A1P IB_A1N IB_A2 VDD VDDB VSS VSSB

* MAIN AMPLIFIER
XA1 VIN FB A1OUT TRIMA TRIMB IB_A1P IB_A1N VDD VSS amp_a1

* ISOLATION RESISTOR
* 9.4 squares of rppd for about 2.5 kohm. 4 um keeps A1's 1.2 mA peak at 0.3 mA per um.
XRZ A1OUT OUT VSS rppd w=4u l=37.5u b=0 m=1

* BOOSTER
XA2 A1OUT OUT A2OUT IB_A2 VDDB VSSB VSS booster_a2

.ends buffer_core
