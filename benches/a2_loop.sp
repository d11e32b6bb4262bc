booster_a2 loop gain broken at A2OUT, held conducting by a bench current

* The core is listed as drawn, so its booster comes in here for the block testbench.
.include circuits/booster_a2.sp

.param sel=1 ncol=1 target=10u
.param level={sel == 0 ? 0.3 : sel == 1 ? vdd/2 : vdd-0.3}
.param rcol={3k/max(ncol, 1e-3)} ccol={30p*max(ncol, 1e-3)}
.param guess={level - sgn(target)*(0.035 + 0.4*pwr(abs(target)/1.5m, 0.7))}

* SUPPLIES
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSSB vssb 0 0
VA1 a1 0 {level}

* PROBED CIRCUIT
* Two equal copies carry Tian's two injections in one AC run: VINJ in series from A2OUT
* to the line, IINJ into the line.
.subckt probed a1 vdd vddb vssb vmag=0 imag=0
BIBA vdd iba i=50n*(temper + 273.15)/300.15
RA1 a1 a1out 100
VRZ a1out rz 0
XRZ rz out 0 rppd w=4u l=37.5u b=0
XA2 a1out out a2out iba vddb vssb 0 booster_a2
VINJ out a2out dc 0 ac {vmag}
IINJ 0 out dc 0 ac {imag}

* The hold current tracks the DC current of Rz through a 1e6 s low-pass, so that A2
* alone carries the target at the operating point while the hold is open at AC.
BRZ irz 0 v=i(VRZ)
RLP irz irzlp 1
CLP irzlp 0 1e6
BHOLD out 0 i={target} + v(irzlp)

CL0 out 0 2.5p        $ estimate
RL1 out l1 250        $ estimate
CL1 l1 0 5p           $ estimate
RL2 l1 far 250        $ estimate
CL2 far 0 2.5p        $ estimate
RCOL far col {rcol}   $ estimate
CCOL col 0 {ccol}
.ends probed

XV a1 vdd vddb vssb probed vmag=1 imag=0
XI a1 vdd vddb vssb probed vmag=0 imag=1
.nodeset v(xv.out)={guess} v(xi.out)={guess}

.control
set num_threads=1
foreach s 0 1 2
  foreach n 0 1 2 4 8 16
    foreach t 10e-6 100e-6 1.5e-3 -10e-6 -100e-6 -1.5e-3
      alterparam sel=$s
      alterparam ncol=$n
      alterparam target=$t
      reset

      * the hold must have brought A2 to the target, else the case fails
      op
      let held = -i(v.xv.vinj)
      let miss = abs(held - $t)/abs($t)
      set held_ok = 1
      if miss gt 0.1
        set held_ok = 0
      end

      ac dec 25 1k 1g
      let tv = -v(xv.a2out)/v(xv.out)
      let idrv = -i(v.xi.vinj)
      let ti = -idrv/(idrv + 1)
      let tl = (tv*ti - 1)/(tv + ti + 2)
      let tmag = mag(tl)
      let tph = 180/pi*cph(tl)
      let pm = 180
      let k = 1
      let npts = length(tmag)
      while k < npts
        if tmag[k-1] >= 1
          if tmag[k] < 1
            let pk = 180 + tph[k]
            if pk < pm
              let pm = pk
            end
          end
        end
        let k = k + 1
      end
      if $held_ok = 0
        let pm = 0
      end
      let t0 = tmag[0]
      echo "case sel=$s ncol=$n target=$t t0=$&t0 pm=$&pm"
      let booster_pm_deg = pm
      print booster_pm_deg
      destroy all
    end
  end
end
.endc
.end
