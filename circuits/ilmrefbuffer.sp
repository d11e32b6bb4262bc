.include circuits/buffer_core.sp

.subckt ilmrefbuffer_open VIN FB A1OUT A2OUT OUT T0 T1 T2 T3 T4 VDD VDDB VSS VSSB
XCORE VIN FB A1OUT A2OUT OUT TRIMA TRIMB IB_A1P IB_A1N IB_A2 VDD VDDB VSS VSSB buffer_core
XBIAS IB_A1P IB_A1N IB_TRIM IB_A2 VDD VSS bias_gen
XTRIM TRIMA TRIMB T0 T1 T2 T3 T4 IB_TRIM VDD VSS trim_dac

* BIAS AND TRIM ROUTING
C_IB_A1P IB_A1P VSS 30f   $ estimate
C_IB_A1N IB_A1N VSS 30f   $ estimate
C_IB_A2 IB_A2 VSS 30f     $ estimate
C_TRIMA TRIMA VSS 20f     $ estimate
C_TRIMB TRIMB VSS 20f     $ estimate
.ends ilmrefbuffer_open

.subckt ilmrefbuffer VIN OUT T0 T1 T2 T3 T4 VDD VDDB VSS VSSB
XOPEN VIN A1OUT A1OUT OUT OUT T0 T1 T2 T3 T4 VDD VDDB VSS VSSB ilmrefbuffer_open
.ends ilmrefbuffer
