# Design notes

Failures met while building KIRS, with their causes and fixes, so that nobody has to find them twice.
Each entry names the bench and corner where it showed.

## Converter bench

- **Operating point of the whole converter fails (convert, typical).** With sample low the top plates are joined to
  nothing but capacitors and gates, and ngspice's transient fallback for the operating point stopped with "timestep
  too small". `op` alone converged, `tran` did not. The bench now starts with `uic`, which is a power-up: supplies
  step to their values at t = 0 and the reset phase and the 64-cycle hold give the circuit 1 us to settle before
  anything is measured.
- **Run time of the convert bench.** A 400 ns piece of the converter took 47 s at typical. Matrix load (device
  evaluation of about 500 PSP transistors, most of them in kit cells of the aggressor and the interface buffers) is
  90 % of it. Lumping the 2048 unit capacitors changed the time by less than 10 %, and KLU was slower than the
  default solver, so neither is used.
