* shared tuning search, after dishal's first step
* the including deck names: xdut (ladder_bpf) with its outputs on outp and outn and its
* supply on vdd, the sources vtf, vtq, vsb and vsc, and an ac drive of +-0.5 on the inputs

* start every operating point from a latched common mode, so a latch is found
* rather than the metastable balanced point
.nodeset v(xdut.ax1p)=1.2 v(xdut.ax1n)=1.2 v(xdut.ax2p)=0.3 v(xdut.ax2n)=0.3
.nodeset v(xdut.bx1p)=1.2 v(xdut.bx1n)=1.2 v(xdut.bx2p)=0.3 v(xdut.bx2n)=0.3
.nodeset v(outp)=1.2 v(outn)=1.2 v(xdut.cx2p)=0.3 v(xdut.cx2n)=0.3

* trim inner nodes start at VSS, or a switched-on bank needs gmin stepping at ff_cold
.nodeset v(xdut.xa.xt1_t0p)=0 v(xdut.xa.xt1_t0n)=0 v(xdut.xa.xt1_t1p)=0 v(xdut.xa.xt1_t1n)=0 v(xdut.xa.xt1_t2p)=0 v(xdut.xa.xt1_t2n)=0 v(xdut.xa.xt2_t0p)=0 v(xdut.xa.xt2_t0n)=0 v(xdut.xa.xt2_t1p)=0 v(xdut.xa.xt2_t1n)=0 v(xdut.xa.xt2_t2p)=0 v(xdut.xa.xt2_t2n)=0 v(xdut.xb.xt1_t0p)=0 v(xdut.xb.xt1_t0n)=0 v(xdut.xb.xt1_t1p)=0 v(xdut.xb.xt1_t1n)=0 v(xdut.xb.xt1_t2p)=0 v(xdut.xb.xt1_t2n)=0 v(xdut.xb.xt2_t0p)=0 v(xdut.xb.xt2_t0n)=0 v(xdut.xb.xt2_t1p)=0 v(xdut.xb.xt2_t1n)=0 v(xdut.xb.xt2_t2p)=0 v(xdut.xb.xt2_t2n)=0 v(xdut.xc.xt1_t0p)=0 v(xdut.xc.xt1_t0n)=0 v(xdut.xc.xt1_t1p)=0 v(xdut.xc.xt1_t1n)=0 v(xdut.xc.xt1_t2p)=0 v(xdut.xc.xt1_t2n)=0 v(xdut.xc.xt2_t0p)=0 v(xdut.xc.xt2_t0n)=0 v(xdut.xc.xt2_t1p)=0 v(xdut.xc.xt2_t1n)=0 v(xdut.xc.xt2_t2p)=0 v(xdut.xc.xt2_t2n)=0

.control
op
let vddval = v(vdd)
set vdd_on = "$&vddval"
destroy all

* capacitor trim code (placeholder: fixed)
set ct_code = 3
let ctv = $ct_code
let b2 = floor(ctv / 4)
let b1 = floor((ctv - 4 * b2) / 2)
let b0 = ctv - 4 * b2 - 2 * b1
let v2 = b2 * $vdd_on
let v1 = b1 * $vdd_on
let v0 = b0 * $vdd_on
alter vct2 = $&v2
alter vct1 = $&v1
alter vct0 = $&v0
destroy all

set vf = 1.60
set dq = 0
set tune_failed = 0

* each step brackets its target, halves the bracket a few times, then closes in by
* regula falsi with the illinois rule; the second pass starts from a narrow bracket
* around the first pass's answer
set pass = 1
repeat 2
  * step 1: resonator A alone, VTUNE_F for the peak at 50 MHz
  * step 2: whole filter, VTUNE_Q - VTUNE_F for -6.02 dB at 50 MHz
  foreach stepf 1 0
    if $stepf = 1
      alter vsb = $vdd_on
      alter vsc = $vdd_on
      if $pass = 1
        set lo = 1.10
        set hi = 2.10
        set halvings = 5
      else
        let lov = ($vf) - 0.025
        let hiv = ($vf) + 0.025
        set lo = "$&lov"
        set hi = "$&hiv"
        set halvings = 2
      end
    else
      alter vsb = 0
      alter vsc = 0
      if $pass = 1
        set lo = -0.20
        set hi = 0.20
        set halvings = 4
      else
        let lov = ($dq) - 0.025
        let hiv = ($dq) + 0.025
        set lo = "$&lov"
        set hi = "$&hiv"
        set halvings = 2
      end
    end
    let trialsv = $halvings + 5
    set trials = "$&trialsv"
    set kept = 0
    set n = 0
    repeat 12
      if $tune_failed = 0 and $n < $trials
        if $n = 0
          set x = $lo
        else
          if $n = 1
            set x = $hi
          else
            if $n < $halvings + 2
              let xv = ($lo + $hi) / 2
            else
              let xv = ($hi) - ($weight_hi) * (($hi) - ($lo)) / (($weight_hi) - ($weight_lo))
            end
            set x = "$&xv"
          end
        end
        if $stepf = 1
          alter vtf = $x
          let vqv = ($x) + ($dq)
        else
          alter vtf = $vf
          let vqv = ($vf) + ($x)
        end
        set vq = "$&vqv"
        alter vtq = $vq

        * common modes against VCM
        op
        let vcm = v(xdut.vcm)
        let cm = vector(6)
        let cm[0] = abs((v(xdut.ax1p) + v(xdut.ax1n)) / 2 - vcm)
        let cm[1] = abs((v(xdut.ax2p) + v(xdut.ax2n)) / 2 - vcm)
        let cm[2] = abs((v(xdut.bx1p) + v(xdut.bx1n)) / 2 - vcm)
        let cm[3] = abs((v(xdut.bx2p) + v(xdut.bx2n)) / 2 - vcm)
        let cm[4] = abs((v(outp) + v(outn)) / 2 - vcm)
        let cm[5] = abs((v(xdut.cx2p) + v(xdut.cx2n)) / 2 - vcm)
        let cmmax = maximum(cm)
        set cmerr = "$&cmmax"
        if cmmax > 0.1
          echo "tune: common mode $cmerr V from VCM at trial $x, VTUNE_Q = $vq"
          set tune_failed = 1
        end
        destroy all

        * three points around 50 MHz
        ac lin 3 49.9e6 50.1e6
        if $stepf = 1
          let h = v(xdut.ax1p) - v(xdut.ax1n)
          let crit = mag(h[2]) - mag(h[0])
        else
          let h = (v(outp) - v(outn)) / (v(xdut.gp) - v(xdut.gn))
          let crit = mag(h[1]) - 0.5
        end
        * a negative group delay is a negative loss, which the magnitude alone
        * cannot tell from the mirror positive loss: count it as too little loss
        let gdv = -ph(h[2] / h[0]) / (2 * pi * 0.2e6)
        if $stepf = 0
          if gdv <= 0
            let crit = 1
          end
        end
        set crit = "$&crit"
        destroy all

        * bracket, then shrink it; weight_lo and weight_hi are the ends' criteria
        * as the illinois rule scales them, crit_lo and crit_hi their own values
        if $n = 0
          set crit_lo = $crit
          set weight_lo = $crit
        else
          if $n = 1
            set crit_hi = $crit
            set weight_hi = $crit
            let side = ($crit) * ($crit_lo)
            if side >= 0
              echo "tune: step $stepf target not bracketed by $lo .. $hi"
              set tune_failed = 1
            end
          else
            let side = ($crit) * ($crit_lo)
            if side > 0
              set lo = $x
              set crit_lo = $crit
              set weight_lo = $crit
              if $kept = 1 and $n > $halvings + 2
                let wv = $weight_hi / 2
                set weight_hi = "$&wv"
              end
              set kept = 1
            else
              set hi = $x
              set crit_hi = $crit
              set weight_hi = $crit
              if $kept = -1 and $n > $halvings + 2
                let wv = $weight_lo / 2
                set weight_lo = "$&wv"
              end
              set kept = -1
            end
          end
        end
        let nv = $n + 1
        set n = "$&nv"
        destroy all
      end
    end

    * answer: the next regula falsi point
    let xv = ($lo + $hi) / 2
    if $tune_failed = 0
      let xv = ($hi) - ($weight_hi) * (($hi) - ($lo)) / (($weight_hi) - ($weight_lo))
    end
    if $stepf = 1
      set vf = "$&xv"
    else
      set dq = "$&xv"
    end
    destroy all
  end
  set pass = 2
end

* leave the filter tuned, and check it: common modes, and a positive group
* delay for resonator A alone and for the whole filter
alter vtf = $vf
let vqv = $vf + $dq
set vq = "$&vqv"
alter vtq = $vq
alter vsb = $vdd_on
alter vsc = $vdd_on
ac lin 3 49.9e6 50.1e6
let h = v(xdut.ax1p) - v(xdut.ax1n)
let gda = -ph(h[2] / h[0]) / (2 * pi * 0.2e6)
set gd_a = "$&gda"
destroy all
alter vsb = 0
alter vsc = 0
op
let vcm = v(xdut.vcm)
let cm = vector(6)
let cm[0] = abs((v(xdut.ax1p) + v(xdut.ax1n)) / 2 - vcm)
let cm[1] = abs((v(xdut.ax2p) + v(xdut.ax2n)) / 2 - vcm)
let cm[2] = abs((v(xdut.bx1p) + v(xdut.bx1n)) / 2 - vcm)
let cm[3] = abs((v(xdut.bx2p) + v(xdut.bx2n)) / 2 - vcm)
let cm[4] = abs((v(outp) + v(outn)) / 2 - vcm)
let cm[5] = abs((v(xdut.cx2p) + v(xdut.cx2n)) / 2 - vcm)
let cmmax = maximum(cm)
set cmerr = "$&cmmax"
let x1cm = (v(xdut.ax1p) + v(xdut.ax1n) + v(xdut.bx1p) + v(xdut.bx1n) + v(outp) + v(outn)) / 6
let x2cm = (v(xdut.ax2p) + v(xdut.ax2n) + v(xdut.bx2p) + v(xdut.bx2n) + v(xdut.cx2p) + v(xdut.cx2n)) / 6
set x1_cm = "$&x1cm"
set x2_cm = "$&x2cm"
destroy all
ac lin 3 49.9e6 50.1e6
let h = (v(outp) - v(outn)) / (v(xdut.gp) - v(xdut.gn))
let gdf = -ph(h[2] / h[0]) / (2 * pi * 0.2e6)
set gd_f = "$&gdf"
destroy all
echo "tune: VTUNE_F $vf V, VTUNE_Q $vq V, worst common mode $cmerr V, group delay $gd_a s alone and $gd_f s whole"
if $gd_a <= 0
  set tune_failed = 1
end
if $gd_f <= 0
  set tune_failed = 1
end
if $cmerr > 0.1
  set tune_failed = 1
end
destroy all
if $tune_failed = 1
  echo "tune: search failed"
  quit 1
end
echo "vtune_f = $vf"
echo "vtune_q = $vq"
echo "ct_code = $ct_code"
echo "x1_cm_v = $x1_cm"
echo "x2_cm_v = $x2_cm"
.endc
