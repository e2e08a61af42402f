# Schematic sources

The schematics of the DCO cells (dco_stage, dco_dac, dco_replica) and of the detector cells
(tda_generator, keeper_bank, delay_line, saff) were first written by small scripts that placed the
kit symbols and the net labels on their pins. Those scripts were not kept in the project, so the
`.sch` files are the sources from here on and are edited as schematics. Nothing in the build
regenerates them.
