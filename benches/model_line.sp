* Circuit of the model testbench's passives: Rz alone, one selection switch at each end of the
* range, and the line's capacitance at 0 and 16 columns. benches/model.py includes it after the
* corner's models and cells.
.include benches/column_line.sp

VDD vdd 0 {vdd}

* ISOLATION RESISTOR
* The same rppd as the core's Rz, 1 V across it.
VRZ rz 0 1
XRZ rz 0 0 rppd w=4u l=37.5u b=0

* SELECTION SWITCH
* Each line end is held at its level, and the column takes 1 uA out (ITEST*, set by the bench).
VLINELO linelo 0 0.3
VLINEHI linehi 0 {vdd-0.3}
XSWLO linelo collo vdd vdd 0 column_switch
XSWHI linehi colhi vdd vdd 0 column_switch
ITESTLO collo 0 dc 1u
ITESTHI colhi 0 dc 1u

* LINE CAPACITANCE
* 1 V of AC at 10 kHz into the line, at VDD/2, with every switch off and with every switch on.
VOFF seloff 0 0
VON selon 0 {vdd}
VLOFF lineoff 0 dc {vdd/2} ac 1
VLON lineon 0 dc {vdd/2} ac 1
XOFF lineoff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff vdd 0 column_line
XON lineon selon selon selon selon selon selon selon selon selon selon selon selon selon selon selon selon vdd 0 column_line
