# Divider bench: the CML /2 stalls at start-up

At the fast corner, three of the nine runs stopped in their first nanosecond with "Timestep too
small ... trouble with xdiv2.xq1a", always the same npn of the output path's cml_divide2, which the
bench uses as the divider's clock source. The typical corner showed it once as well. The stall
depends on the step pattern alone: at N = 8, gmin 1e-11 passed and 1e-10 stalled, trtol=1 passed
while N = 9 with trtol=1 stalled, and 50 ps clock edges moved the stall from N = 9 to N = 8. The log
also prints "The temperature limiting function received NaN", which comes from the self-heating
node of the npn model.

The /2 alone with the bias cell never stalled, and neither did the deck without the divider, even
though no divider node touches the failing device: the divider's TSPC nodes make the whole matrix
near singular. Raising the shunt conductance from rshunt=1e9 to 1e8 helped the cut-down case but
not every run. The bench therefore writes one deck per N and repeats a stalled run with another
clock start, maximum step or truncation-error bound (up to five runs), and prints divider_retries.
Counts come only from runs that finished. The loop bench, which runs the same cells, can meet the
same stall.

Runs: `signoff sim signoff/rufous_tick.toml divider --corner fast` (one deck for all N, then one
deck per N), and hand copies of the fast N = 8 and N = 9 decks with each option.
