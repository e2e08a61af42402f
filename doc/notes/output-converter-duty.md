# Converter duty at slow and cold

With the real bias cell (43 uA instead of 50 at slow process and -40 C), the output path gave 43%
duty at 1.6 GHz. A five-transistor comparator rises slowly through its mirror and falls fast, and
the restoring inverter (PMOS three times the NMOS) tripped above the middle of that skewed swing.
The keepers between the two restored clocks are now half the strength of the restoring inverters
and the restoring PMOS is 2.4 um. The keepers make each edge wait for the other path, which averages
the slow and fast edges. Stronger keepers (1 um NMOS) latch up at slow and cold. The duty is now
48.5% to 51.5% over the corners. Seen in `output_path` at slow with `--at temp=-40`, then at every
corner.
