Loop bench choice of band and ratio
===================================

The two-run loop bench failed twice on its choice of band. First, the settling run was
fixed at N.f = 24.9 while the ten-cycle run picked its own ratio and band, so at ss (band
11, ratio 23) and ff (band 5, ratio 22) the chosen band could not reach 996 MHz inside the
window. Then, in the first clean-clone CI run, the scan at tt put band 11 at 990 MHz at
the tap, 1 % lower than in the bring-up runs, so the bench fell back to ratio 23 on band 8.
Band 8 is also the bypass band, so the PFD's pairing at closure is unknown and the bench
stopped, which failed ``lock_tt``.

The settling run now takes N.f = n_int - 0.1 of the ten-cycle run's ratio, and band 8 is
left out of the choice. The next CI run chose band 10 at ratio 24 at tt and read locked.
