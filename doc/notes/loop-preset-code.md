# Transistor run drifted away from lock

A trial of the transistor run at typical started from code 417.1 in band 5, the lock point that
the DCO bench had printed for an earlier cut of the DCO. The first compared edge saw fb 17 ps late
instead of 50 ps, and from the third cycle on fb came about 25 ps earlier every cycle, to 286 ps
early after eleven cycles. The detector was saturated from the third cycle, so the filter applied
its fixed offset of 4 codes (about 15 ps a cycle at the measured 3.8 ps a code) with the integral
held, and that is less than the frequency error of the preset. The count and the sign were right
in every cycle (count_errors 0, sign_errors 0), which shows that neither row sees this case.

The cause is the preset, not the loop: the bench must start the transistor run from the lock
point of the DCO it simulates. The loop bench finds that point itself at the corner. The model
bench's fit, made in the loop bench's own run, gives the lock band, a first estimate of the code and
the DCO's step a code from its table. One preset fit run on the transistor run's own deck then
measures the output at that estimate, and the preset moves from there along the table's step to
1.6 GHz (see the note on the DCO's creep). A table read at held codes alone can put the lock point
about 0.5% away, because the DCO keeps speeding up for tens of nanoseconds after it starts.

The case also shows the plan's weakness at the second review's case S2: with the integral held
while saturated, any preset more than 4 codes off drifts away for good. That stands in the
pending list under retarget.
