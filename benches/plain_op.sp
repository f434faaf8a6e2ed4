Operating point from scratch at three common modes and both gains

.include ../spice/noa_vitals.spice
.include macro.inc
.include released.inc

* Drive through the electrodes
.param common=0.2
vcommon COMMON 0 {common}
vpositive SOURCEP COMMON dc 0
vnegative SOURCEN COMMON dc 0
rpositive SOURCEP INP 10k
rnegative SOURCEN INN 11k

.control
set num_threads=1
save out ref
let failures = 0

* Solve each case from scratch
* Reset before each operating point, because ngspice otherwise starts from the last solution.
* Count a case as failed when OUT - REF is not a finite level near the reference, which is
* what a failed operating point leaves.
foreach gain 0 1
  foreach level 0.2 0.25 0.3
    alterparam gain_high = $gain
    alterparam common = $level
    reset
    op
    let offset_v = v(out) - v(ref)
    let settled = abs(offset_v) lt 0.1
    echo "plain_op: gain_high $gain, common mode $level V, OUT - REF $&offset_v V, settled $&settled"
    let failures = failures + 1 - settled
  end
end
print failures
.endc

.end
