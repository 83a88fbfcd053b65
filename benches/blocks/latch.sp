latch block bench

.include build/models/tt.spice
.include cells/latch.spice

.param cm=1.0
.param diff=2m
.param tclk={1/4.8meg}
.param tstrobe={8*tclk}

vdd vdd 0 {vdd}

* held voltages, the case flips sign between the two strobes
vr_source r_source 0 pwl(0 {cm - diff/2} 1u {cm - diff/2} 1.01u {cm + diff/2})
vf_source f_source 0 pwl(0 {cm + diff/2} 1u {cm + diff/2} 1.01u {cm - diff/2})
rr r_source vr 10k
rf f_source vf 10k

vstrobe strobe 0 pulse(0 {vdd} 0.1u 2n 2n {tclk-2n} {tstrobe})

xdut vdd 0 vr vf strobe dec latch

.control
set num_threads=1
set mismatch_only = 0
* vectors kept across runs are made first, in the constants plot
let vsupply = 0
let cms = vector(4)
let diffs = vector(4)
let wrong = 0
let slowest = 0
let i = 0
let j = 0
let cm_now = 0
let diff_now = 0
op
let vsupply = v(vdd)

* decisions
if $mismatch_only = 0
  let cms[0] = 0.6
  let cms[1] = 0.7
  let cms[2] = 1.3
  let cms[3] = vsupply - 0.2
  let diffs[0] = 2e-3
  let diffs[1] = -2e-3
  let diffs[2] = 0.5e-3
  let diffs[3] = -0.5e-3
  while i < 4
    let j = 0
    while j < 4
      let cm_now = cms[i]
      let diff_now = diffs[j]
      alterparam cm = $&cm_now
      alterparam diff = $&diff_now
      reset
      tran 0.01n 2u 0 0.02n
      let half = vsupply/2
      meas tran dec_level find v(dec) at=1.99u
      meas tran idle_current find i(vdd) at=1.7u
      meas tran t_decide trig v(strobe) val=$&half rise=2 targ v(dec) val=$&half cross=last
      let decision = dec_level gt half
      let expected = diff_now gt 0
      if decision ne expected
        let wrong = wrong + 1
      end
      let t_decide_ns = t_decide*1e9
      if t_decide_ns gt slowest
        let slowest = t_decide_ns
      end
      let diff_mv = diff_now*1e3
      let idle_na = -idle_current*1e9
      echo "cm_v = $&cm_now"
      echo "diff_mv = $&diff_mv"
      echo "decision = $&decision"
      echo "decision_ns = $&t_decide_ns"
      echo "idle_na = $&idle_na"
      let j = j + 1
    end
    let i = i + 1
  end
  echo "wrong_decisions = $&wrong"
  echo "slowest_decision_ns = $&slowest"
end

* offset by bisection, one strobe from reset per trial
* the strobe comes before the sources flip, so the trial difference is set as -diff.
* the decision from a millivolt needs a fine time step, a coarse one can flip it.
set lower = -16e-3
set upper = 16e-3
set trial = 0
while $trial < 9
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  let before = -middle
  alterparam cm = 1.0
  alterparam diff = $&before
  reset
  alter @vstrobe[pulse] = [ 0 $&vsupply 0.1u 2n 2n 98n 1 ]
  tran 0.01n 0.15u 0 0.02n
  meas tran dec_level find v(dec) at=0.149u
  let decided = dec_level gt vsupply/2
  if decided
    set upper = $middle
  else
    set lower = $middle
  end
  let next = $trial + 1
  set trial = "$&next"
end
let offset_mv = ($lower + $upper)/2*1e3
echo "offset_mv = $&offset_mv"
.endc

.end
