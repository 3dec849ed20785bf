# core: trip-point bench pitfalls in ngspice 45 (fixed)

- `stop when time = T` only fires if T lies on the tstep grid of the `tran` line: with
  `tran 20p`, T = 9.95 ns never stopped and the stops landed 0.5-1 ns late, in the reset
  phase, so the successive approximation read garbage. Fix: read at 10k + 9.9 ns and set
  the input at 10k + 10.5 ns, both multiples of 20 ps.
- `compose v values A` with one value makes a scalar, and `v[0]` then fails. Fix: loop
  over a fixed count (or foreach over names).
- `destroy all` also removes vectors computed from an earlier plot (the node capacitance).
  Fix: keep the value in a `set` variable.
- A B-source capacitor `I = C*ddt(v(LP))` gave no current in tran here (RC test: no
  delay). Fix: the ideal Cx is a 1 fF capacitor driven by a unity VCVS, its current mirrored
  into LP by an F source whose gain is altered between runs.
- `nfet_01v8_lvt` with W = 4, nf = 4, L = 0.15 stops ngspice (BSIM4 check: Pclm negative in
  that bin). Fix: the coarse trim gate uses nf = 2 (6.5 um fingers), which loads.
