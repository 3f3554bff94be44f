resonator alone between its input and termination units, tuned
vvdd vdd 0 {vdd}
vtf vtf 0 1.6
vtq vtq 0 1.6
xbias nbias vcm vdd vtf 0 bias

* input drive on the units' gates, around VCM
vgp gp vcm dc 0 ac 0.5
vgn gn vcm dc 0 ac -0.5

xdut x1p x1n x2p x2n vtf vtq vdd nbias 0 resonator

* the loads of resonator A's outer node in the filter
xin1 gp gn x1p x1n vtf 0 gm_unit
xin2 gp gn x1p x1n vtf 0 gm_unit
xterm1 x1p x1n x1n x1p vtf 0 gm_unit
xterm2 x1p x1n x1n x1p vtf 0 gm_unit
* coupling units from a shorted B, and the one into it
xback1 vcm vcm x1p x1n vtf 0 gm_unit
xback2 vcm vcm x1p x1n vtf 0 gm_unit
vbx bx vcm 0
xfwd x1p x1n bx bx vtf 0 gm_unit
xsw x1p x1n 0 vdd 0 dishal_switch
xdet x1p x1n detp detn vdd nbias 0 rectifier
xgp x1p 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn x1n 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpp x1p vtf vtf vtf sky130_fd_pr__pfet_01v8_lvt w=1.40 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xgpn x1n vtf vtf vtf sky130_fd_pr__pfet_01v8_lvt w=1.40 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xloadp x1p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xloadn x1n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
cwp x1p 0 30f
cwn x1n 0 30f

.include cells/gm_unit.spice
.include cells/finger.spice
.include cells/bias.spice
.include cells/dishal_switch.spice
.include cells/rectifier.spice

* start from a latched common mode, so a latch is found rather than the balanced point
.nodeset v(x1p)=1.2 v(x1n)=1.2 v(x2p)=0.3 v(x2n)=0.3

.control
set vf = 1.60
set dq = 0
set tune_failed = 0

* step 1: VTUNE_F for the peak at 50 MHz
* step 2: VTUNE_Q - VTUNE_F for unity gain at 50 MHz, input units into the termination
repeat 2
  foreach stepf 1 0
    if $stepf = 1
      set lo = 1.10
      set hi = 2.10
      set trials = 14
    else
      set lo = -0.20
      set hi = 0.20
      set trials = 12
    end
    set n = 0
    repeat 14
      if $tune_failed = 0 and $n < $trials
        if $n = 0
          set x = $lo
        else
          if $n = 1
            set x = $hi
          else
            let xv = ($lo + $hi) / 2
            set x = "$&xv"
          end
        end
        if $stepf = 1
          alter vtf = $x
          let vqv = $x + $dq
        else
          alter vtf = $vf
          let vqv = $vf + $x
        end
        set vq = "$&vqv"
        alter vtq = $vq

        op
        let cm = vector(2)
        let cm[0] = abs((v(x1p) + v(x1n)) / 2 - v(vcm))
        let cm[1] = abs((v(x2p) + v(x2n)) / 2 - v(vcm))
        let cmmax = maximum(cm)
        set cmerr = "$&cmmax"
        if cmmax > 0.1
          echo "tune: common mode $cmerr V from VCM at trial $x, VTUNE_Q = $vq"
          set tune_failed = 1
        end
        destroy all

        ac lin 3 49.9e6 50.1e6
        let h = (v(x1p) - v(x1n)) / (v(gp) - v(gn))
        if $stepf = 1
          let crit = mag(h[2]) - mag(h[0])
        else
          let crit = mag(h[1]) - 1
        end
        * a negative group delay is a negative loss: count it as too little loss
        let gdv = -ph(h[2] / h[0]) / (2 * pi * 0.2e6)
        if $stepf = 0
          if gdv <= 0
            let crit = 1
          end
        end
        set crit = "$&crit"
        destroy all

        if $n = 0
          set crit_lo = $crit
        else
          let side = $crit * $crit_lo
          if $n = 1
            if side >= 0
              echo "tune: step $stepf target not bracketed by $lo .. $hi"
              set tune_failed = 1
            end
          else
            if side > 0
              set lo = $x
            else
              set hi = $x
            end
          end
        end
        let nv = $n + 1
        set n = "$&nv"
        destroy all
      end
    end
    let xv = ($lo + $hi) / 2
    if $stepf = 1
      set vf = "$&xv"
    else
      set dq = "$&xv"
    end
    destroy all
  end
end
if $tune_failed = 1
  echo "tune: search failed"
  quit 1
end

* tuned response
alter vtf = $vf
let vqv = $vf + $dq
set vq = "$&vqv"
alter vtq = $vq
op
let cm = vector(2)
let cm[0] = abs((v(x1p) + v(x1n)) / 2 - v(vcm))
let cm[1] = abs((v(x2p) + v(x2n)) / 2 - v(vcm))
let cmmax = maximum(cm)
set cmfinal = "$&cmmax"
destroy all
ac lin 401 40e6 60e6
let h = (v(x1p) - v(x1n)) / (v(gp) - v(gn))
let hdb = db(h)
meas ac peak max hdb
let edge = peak - 3
meas ac flo when hdb=edge rise=1
meas ac fhi when hdb=edge fall=last
meas ac g50 find hdb at=50e6
let f0 = sqrt(flo * fhi) / 1e6
let q = sqrt(flo * fhi) / (fhi - flo)
let gd = -ph(h[201] / h[199]) / (2 * pi * 0.1e6) * 1e9
echo "f0_mhz = $&f0"
echo "q = $&q"
echo "gain_db = $&g50"
echo "gd_ns = $&gd"
echo "cm_worst_v = $cmfinal"
if $cmfinal > 0.1 or gd <= 0
  echo "tune: tuned resonator latched or has negative loss"
  quit 1
end
echo "vtune_f = $vf"
echo "vtune_q = $vq"
.endc
.end
