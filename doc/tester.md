# Production test sequence

Every buffer is tested once at 27 C and VDD = 3.3 V, and the trim code is chosen on the same
insertion. The sequence is `ilmrefbuffer.tester`, and it wraps the production trim routine
`ilmrefbuffer.trim` without changing it. The tester logs one text record a device, the
sequence reads it, runs the steps below in order and stops at the first step that fails. The
device then goes to that step's bin. A device that passes every step goes to bin 1 with its
code.

## Steps

| step | reading | limit | fail bin |
|---|---|---|---|
| 1, supply current | VDD plus VDDB current of buffer and bias, output settled | 25 to 60 uA | 2 |
| 2, offset readings | VOUT - VIN at 0.3 V and VDD-0.3 V, all 32 codes | complete and within 100 mV | 5 |
| 3, trim code | the routine's choice from step 2 | none | |
| 4, trim range | offsets of codes 0 and 31 at each level | zero lies between them | 3 |
| 5, verification | VOUT - VIN at 0.2 V, VDD/2 and VDD-0.2 V at the chosen code | 3 mV in magnitude | 4 |

The upper supply limit is the specification's 60 uA at the typical corner. The design gives
49.1 uA at tt (extracted core, CI run of commit 851d99c). We take the lower limit at 25 uA,
about half of that, because a dead or open bias leaves the buffer drawing next to nothing,
and such a part must not reach the offset readings.

The offset readings are the trim routine's own input, and the routine refuses a set with a
missing, repeated or non-numeric reading or one beyond 100 mV. The routine keeps the code
whose worse offset of the two levels is smallest.

The trim range step asks whether the untrimmed offset at code 16 lies inside the reach of
codes 0 and 31. We judge this at each level by whether zero lies between the offsets read at
codes 0 and 31 (inclusive), which is the same test as the trim testbench's trim_range row.
Note that the offset at code 16 always lies between those of codes 0 and 31 on a monotonic
trim, so comparing it against them would pass every part. A part beyond the range still gets
a code from the routine, but that code cannot bring its offset through zero.

The verification limit is the specification's 3 mV on the trimmed offset. The readings are
taken after the chosen code has been written, at 0.2 V, 1.65 V and 3.1 V, and each must lie
within 3 mV inclusive. A failing part is reported with its worst reading.

## Bins

| bin | name | cause |
|---|---|---|
| 1 | pass | every step passed |
| 2 | supply current | supply current outside 25 to 60 uA |
| 3 | beyond trim range | zero outside the offsets of codes 0 and 31 at either level |
| 4 | trimmed offset | a verification reading beyond 3 mV |
| 5 | tester fault | a reading missing, repeated, garbled or out of range |

## Record format

A record is plain text with one reading a line. Blank lines and everything after `#` are
skipped, and commas count as spaces.

| line | fields | example |
|---|---|---|
| `supply_ua` | current in uA | `supply_ua 49.1` |
| `code` | code 0 to 31, level `low` (0.3 V) or `high` (VDD-0.3 V), offset in mV | `code 12 low -0.4` |
| `verify` | input level in V (0.2, 1.65 or 3.1), offset in mV | `verify 0.2 0.8` |

The lines can come in any order. A device that stopped at a step has no lines for the steps
after it, so a part that fails its supply current carries only its `supply_ua` line. The record
does not carry the code at which the verification readings were taken, so the tester must write
the chosen code before it reads them.

## Missing, garbled and out-of-range readings

A reading that is missing, garbled or out of range never passes and is never replaced by a
zero or an estimate. The device goes to bin 5 with a message that names the reading, for
example `line 12: code 4 high offset '1.2.3' is not a number` or
`1 readings missing: code 20 high`, and the sequence stops there.

- A line that cannot be read (an unknown keyword, the wrong number of fields, a code that is
  not an integer, or a value that is not a finite number) sends the device to bin 5 before
  step 1 runs, because a corrupt log cannot be trusted for the lines that did read.
- A missing or repeated reading is found at the step that needs it.
- A supply current below 0 or above 1000 uA, an offset beyond 100 mV, an unknown level or
  code, and a verification reading at an input other than the three levels are out of range.

## Command line

`python -m ilmrefbuffer.tester FILE...` takes one record a file and prints one line a device
with its bin, the bin's name and a message (the code and offsets for a pass, the failing reading
otherwise). It exits with status 1 if any file cannot be read and 0 otherwise, whatever the
bins. The test records under tests/cases (tester_*.txt) are written by
tests/cases/make_tester_cases.py.
