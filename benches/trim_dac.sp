trim_dac currents at every code

VSUP vdd 0 {vdd}
IREF ibt 0 1u
XDAC trima trimb b0 b1 b2 b3 b4 ibt vdd 0 trim_dac

* FOLDING NODES
* A1's lower folding nodes, held at 0.4 V; each source reads the current into it.
VTA trima 0 0.4
VTB trimb 0 0.4

* BITS
VB0 d0 0 0
VB1 d1 0 0
VB2 d2 0 0
VB3 d3 0 0
VB4 d4 0 0
RB0 d0 b0 1k
RB1 d1 b1 1k
RB2 d2 b2 1k
RB3 d3 b3 1k
RB4 d4 b4 1k

.csparam supply={vdd}

.control
set num_threads=1
let into_a = vector(32)
let into_b = vector(32)
let code = 0
while code < 32
  let level = 0
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let into_a[code] = i(vta)*1e9
  let into_b[code] = i(vtb)*1e9
  let code = code + 1
end

* Step from the end points of TRIMA; DNL from every step of TRIMA and TRIMB.
let iu_na = (into_a[31] - into_a[0])/31
let stepa = into_a[1,31] - into_a[0,30]
let stepb = into_b[0,30] - into_b[1,31]
let dnl_lsb = max(vecmax(abs(stepa/iu_na - 1)), vecmax(abs(stepb/iu_na - 1)))

foreach n 0 15 16 31
  let a = into_a[$n]
  let b = into_b[$n]
  echo "trima_na_code$n = $&a"
  echo "trimb_na_code$n = $&b"
end
echo "iu_na = $&iu_na"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
