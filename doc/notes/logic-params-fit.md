# Model parameters from the typical fit

The logic's typical block parameters come from the model bench at typical on the schematic
(`signoff sim signoff/rufous_tick.toml model --corner typical -j 1`). That run did not finish, and
this is not fixed here. It fitted the divider and the detector at keeper codes 0, 5 and 10, then
stopped at keeper code 15 with "the sign never flips across the sweep", before its DCO walk and
before any closed-loop case, so it gives no retarget, bandwidth or cold-start figure.

At code 15 the detector deck's outputs are not those of a detector: `up0` and `dn0` stay low over the
whole sweep (fb from 60 ps early to 60 ps late), while `dn1` and `dn3` are high up to 10.5 ps late
and low after it. The deck's operating point needed source stepping after gmin stepping failed. We
have not traced whether the generators settle in a wrong state at the top code or the 1.5 ns compare
period is too short for it. The bench needs either a fix in the detector or a fit that leaves code 15
out.

The DCO table was taken from the bench's own DCO walk (its `fit_dco`), run on its own with the corner
header and cells of the stopped run, so it is the walk the bench would have made. The fitted values:

| Block | Typical, schematic |
|---|---|
| divider delay at N = 8, 12, 16 | 454.3, 464.6, 470.8 ps |
| detector sign flip at keeper 0, 5, 10 | +5.25, +2.25, +2.25 ps (mean +3.25 ps) |
| levels 1, 2, 3 at keeper 0 | 21.00, 38.25, 53.25 ps |
| levels at keeper 5 | 12.00, 24.00, 33.00 ps |
| levels at keeper 10 | 6.75, 12.75, 18.00 ps |
| DCO, band 6 at codes 128 and 256 | 3010.4 and 3232.9 MHz (1.6 GHz at code 237, about 540 ppm a code) |

The parameter file extends the detector's levels to codes 11 to 15 along the line of codes 5 and 10,
as the bench's log-linear rule does past its last point.
