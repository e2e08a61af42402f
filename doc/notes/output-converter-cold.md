# Converter stalled at slow and cold

The first `cml_to_cmos` AC coupled each input into a self-biased inverter (a resistor from output to
input), followed by a second inverter and cross-coupled keepers. At slow process, 1.14 V and -40 C
the output stayed high. The self-biased inverter sits at its own trip point, which at 1.14 V and
cold leaves both devices near threshold, so the first stage had little gain at 1.6 GHz and the
keepers held the second stage. The inverters were replaced by two NMOS-input comparators with 100
uA tails, which switch at every corner. Seen in a separate deck of the /2 and converter at slow, -40 C.
