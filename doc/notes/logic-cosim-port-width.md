# d_cosim ports wider than 32 bits

The first wrapper had one 38-bit input vector. ngspice's Verilator shim sets and reads each port bit
with `1 << bit` on an int, so bits 32 and above land on the wrong bits of a 64-bit port, and a port
wider than 64 bits does not compile. The wrapper now has two input vectors (`control`, 12 bits, and
`preset`, 27 bits) and one 31-bit output. Verilator sorts ports by width, which fixes the order
d_cosim sees (`control`, then `preset`), and `make logic` compares the generated `inputs.h` and
`outputs.h` with that order. Found by reading the shim while writing the wrapper, before any run.
