# vlnggen output name

vlnggen names its library after the first argument that ends in `.v`. With only `.sv` sources it
wrote `build/cosim/.so` and `_obj_dir`, and still exited 0. `make logic` now renames `.so` to
`rufous_logic.so` and fails when no library was written. Seen on the first `make logic`.
