# Divider bench: the CML /2 stalls at start-up

At the fast corner (ff, vdd 1.26 V, vdd_cml 1.89 V, -40 C) the divider bench stopped at N = 8 with
"Timestep too small ... trouble with xdiv2.xq1a" in every one of its five retries, and the log
printed "The temperature limiting function received NaN" from the npn model's thermal node. The NaN
line turned out to be harmless: it also appears in runs that go on to converge. The stall had two
causes, one in the operating point and one in the first nanosecond of the transient, and both
come from how the bench started the /2, not from the divider.

## Balanced latches in the operating point

The /2's clock pairs are AC-coupled, so at DC both gates sit at the same bias and both latches
share their tail current evenly. The operating point then lands on the balanced, metastable state
of each latch, where the cross-coupled npn pairs make the Jacobian nearly singular. Without the
divider the solver still finds it. With the divider the matrix is larger and worse conditioned, and
gmin and source stepping both fail at xdiv2.xq1a.

In silicon, noise and mismatch leave every latch decided long before the clock runs. The bench now
starts the /2 from one decided state (`.ic` on its master and slave outputs, vdd_cml and
vdd_cml - 0.4 V), and the operating point converges directly.

## Offset clock after the first edge

With the operating point fixed, N = 8 still stalled at 0.57 ns. The old DCO stand-in was a pulse
source that rests at its low level at DC, so the /2's coupling capacitors charged to that level. Once
clocked, one phase drove the clock pairs 0.44 V apart and the other only 0.07 V, and the coupling
takes nanoseconds to re-centre through the bias resistors. In each weak phase the /2 hovered near
balance and rang at about 10 GHz until the npn models stalled.

A ring oscillator does not start that way: it rests balanced at its common mode, and its swing grows
around that level. The stand-in now does the same: a PWL source that rests at vdd_cml - 0.15 V on
both sides and steps half a swing to its first level. The clock pairs then see about ±0.11 V from the
first edge at the fast corner.

| Run (fast, N = 8, hand copies of the bench) | Result |
|---|---|
| old stand-in, no `.ic` | operating point fails at xdiv2.xq1a |
| same at 27 C | converges after gmin stepping |
| same without the divider | converges |
| `.ic` on the divider's CML cell only | operating point fails |
| old stand-in, `.ic` on the /2 | converges, stalls at 0.57 ns |
| balanced stand-in, no `.ic` | operating point fails |
| balanced stand-in, `.ic` on the /2 | 55 ns finish, count right |
| fast, 125 C, low supplies, N = 10, `.ic` on the /2 | operating point fails |
| same with `.ic` on the divider's CML cell as well | operating point fails |
| same with the bias cell's `.nodeset` | converges |

## The bias cell's zero-current state

The first crossing run at the fast process, 125 C and low supplies (vdd 1.14 V, vdd_cml 1.71 V)
failed the operating point at N = 10 alone, again at xdiv2.xq1a, with the decided `.ic` in place. The
bias cell is a self-biased loop, and like every such loop it has a state that carries no current.
Its start-up branch leaves that state in silicon, but nothing holds Newton away from it. A `.nodeset`
of the cell's conducting state (pg at vdd_cml - 0.95 V, n1 at 0.3 V) points Newton there, and a hand
copy of that N = 10 deck then converged after dynamic gmin stepping. The failed run left every node
at NaN, so it does not show which state Newton had been near; the nodeset's effect is what ties the
failure to the bias loop.

The retry loop is gone. The bench runs every N in one ngspice process (`alterparam`), and with this
start every N from 8 to 16 counts right at every corner. The loop bench starts the same /2 from the DCO, whose outputs also rest balanced,
but its operating point can meet the same balanced latches, so a decided `.ic` on the /2 is the
remedy there as well, together with the bias cell's `.nodeset`.

Runs: `signoff sim signoff/rufous_tick.toml divider --corner fast` before the change (five stalled
retries at N = 8), hand copies of that deck with each change above (operating point and 3 ns or
55 ns transients), the same signoff command after the change, and the crossing at the fast
process, 125 C, vdd 1.14 V and vdd_cml 1.71 V (`--at temp=125 --at vdd=1.14 --at vdd_cml=1.71`) with a
hand copy of its N = 10 deck.
