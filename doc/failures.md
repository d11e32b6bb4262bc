# Design failures

Each failure met while building the buffer, with its cause and its fix. Rows still missed after
three recorded attempts stay in signoff/pending with their best figure.

## Bias generator and trim DAC

- **Bias current 18 % low.** The first degeneration resistor (rppd, l = 200 um) gave 0.82 uA
  instead of 1 uA at tt. Shortened to l = 169 um.
- **IBN mismatch sigma of 4.8 %.** The PMOS mirror of the beta multiplier was 4 um x 4 um.
  Enlarged to 8 um x 8 um, which gives 3.6 % over five samples.
- **Charge injection of 2.3 mV from the column switch.** The first gate was NMOS 8 um and PMOS
  16 um. Reduced to 4 um and 6 um, which keeps the step under 0.7 mV with Ron still below 2 kohm.
- **Testbench deck errors.** ngspice does not expand `$var` when a `.` follows it in a name,
  `{vdd}` inside `.control` reaches ngspice as a bare word, and vectors named like nodes shadow
  them. The block testbenches unroll their loops, read the supply through `.csparam` and use
  distinct vector names.
