* Circuit of the model testbench's A1 offset block: A1 alone as a follower at 0.3 V and at
* VDD-0.3 V, one copy in each input region, so that one operating point gives the gm of each
* offset contributor. benches/model.py includes it after the corner's models and cells.
* The core is listed as drawn, so its amplifier comes in here for the block testbench.
.include circuits/amp_a1.sp

VDD vdd 0 {vdd}

.subckt a1_follower VDD VIN
RS VIN INP 20k
XA1 INP OUT OUT TRIMA TRIMB IBP IBN VDD 0 amp_a1
IBP IBP 0 1u
IBN 0 IBN 1u
ITA 0 TRIMA 480n
ITB 0 TRIMB 450n
XRZ OUT LINE 0 rppd w=4u l=37.5u b=0
CL LINE 0 40p
.ends a1_follower

VLOW low 0 0.3
VHIGH high 0 {vdd-0.3}
XLOW vdd low a1_follower
XHIGH vdd high a1_follower
