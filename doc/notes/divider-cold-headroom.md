# Divider CML cell: 0.14 V on the tails when slow and cold

The crossing run of the CML cell alone at slow process, 1.71 V and -40 C still divided by 2 and 3
at 1.6 GHz, but the tails fell to 0.14 V while the clock crossed, below the 0.2 V that the CML
headroom budget asks for. The tail node sits one clock-pair Vgs below the clock, and the clock
followers (4u) and clock pairs (4u) both ran at a large Vgs in the cold slow corner. Doubling both to
8u lifted the minimum to 0.24 V, with 0.31 V of output swing. The npn emitters sit at 0.65 V at
least, so the clock pairs keep about 0.4 V across them.

| Crossing (separate deck, 1.6 GHz, 500 ohm clock source, ideal 50 uA bias) | /2 and /3 | tail min | emitter min |
|---|---|---|---|
| slow, 1.71 V and 1.14 V, -40 C, before | right | 0.14 V | 0.65 V |
| slow, 1.71 V and 1.14 V, -40 C, after | right | 0.24 V | 0.65 V |
| fast, 1.71 V and 1.14 V, 125 C, after | right | 0.55 V | 0.85 V |
| typical, after | right | 0.45 V | 0.82 V |

Runs: separate decks build/sim/cross_*.sp (not committed) of divider_cml_cell with the kit's corner
libraries, outside signoff.
