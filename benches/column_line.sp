* Reference line of the testbenches: four RC segments (estimate), 16 selection switches, 30 pF columns.
* Columns 0-3 hang on the first segment and 12-15 on the far end. Each SEL is driven through 1 kohm.
.subckt column_line LINE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS

* LINE RC
RL1 LINE N1 125   $ estimate
CL1 N1 VSS 2.5p   $ estimate
RL2 N1 N2 125     $ estimate
CL2 N2 VSS 2.5p   $ estimate
RL3 N2 N3 125     $ estimate
CL3 N3 VSS 2.5p   $ estimate
RL4 N3 N4 125     $ estimate
CL4 N4 VSS 2.5p   $ estimate

* SELECT DRIVE
RS0 SEL0 G0 1k
RS1 SEL1 G1 1k
RS2 SEL2 G2 1k
RS3 SEL3 G3 1k
RS4 SEL4 G4 1k
RS5 SEL5 G5 1k
RS6 SEL6 G6 1k
RS7 SEL7 G7 1k
RS8 SEL8 G8 1k
RS9 SEL9 G9 1k
RS10 SEL10 G10 1k
RS11 SEL11 G11 1k
RS12 SEL12 G12 1k
RS13 SEL13 G13 1k
RS14 SEL14 G14 1k
RS15 SEL15 G15 1k

* SWITCHES
XS0 N1 COL0 G0 VDD VSS column_switch
XS1 N1 COL1 G1 VDD VSS column_switch
XS2 N1 COL2 G2 VDD VSS column_switch
XS3 N1 COL3 G3 VDD VSS column_switch
XS4 N2 COL4 G4 VDD VSS column_switch
XS5 N2 COL5 G5 VDD VSS column_switch
XS6 N2 COL6 G6 VDD VSS column_switch
XS7 N2 COL7 G7 VDD VSS column_switch
XS8 N3 COL8 G8 VDD VSS column_switch
XS9 N3 COL9 G9 VDD VSS column_switch
XS10 N3 COL10 G10 VDD VSS column_switch
XS11 N3 COL11 G11 VDD VSS column_switch
XS12 N4 COL12 G12 VDD VSS column_switch
XS13 N4 COL13 G13 VDD VSS column_switch
XS14 N4 COL14 G14 VDD VSS column_switch
XS15 N4 COL15 G15 VDD VSS column_switch

* COLUMNS
CC0 COL0 VSS 30p
CC1 COL1 VSS 30p
CC2 COL2 VSS 30p
CC3 COL3 VSS 30p
CC4 COL4 VSS 30p
CC5 COL5 VSS 30p
CC6 COL6 VSS 30p
CC7 COL7 VSS 30p
CC8 COL8 VSS 30p
CC9 COL9 VSS 30p
CC10 COL10 VSS 30p
CC11 COL11 VSS 30p
CC12 COL12 VSS 30p
CC13 COL13 VSS 30p
CC14 COL14 VSS 30p
CC15 COL15 VSS 30p

* DC RETURNS
* A column whose switch is off is otherwise defined only by leakage, which leaves DC and AC
* analyses without a unique operating point. The DAC gives the real line such a path.
RC0 COL0 VSS 1G
RC1 COL1 VSS 1G
RC2 COL2 VSS 1G
RC3 COL3 VSS 1G
RC4 COL4 VSS 1G
RC5 COL5 VSS 1G
RC6 COL6 VSS 1G
RC7 COL7 VSS 1G
RC8 COL8 VSS 1G
RC9 COL9 VSS 1G
RC10 COL10 VSS 1G
RC11 COL11 VSS 1G
RC12 COL12 VSS 1G
RC13 COL13 VSS 1G
RC14 COL14 VSS 1G
RC15 COL15 VSS 1G
.ends column_line
