* seeded start-up noise across the tank drains
* White current of density 4kT/Rp, with Rp the tank loss at the drains (200 to
* 350 Ohm differential over VTUNE), resampled every noise_step. trrandom follows
* .option seed, trnoise would not. The including deck must name its top Xdut
* and set noise_step. Each step is a breakpoint, after which the solver
* restarts at first order with a tenth of the gap. The benches use 5 ps, still
* white to 100 GHz, because 1 ps held the solver's steps near 0.2 ps and
* doubled the run.
.param noise_rp=300
.param noise_sigma={sqrt(4*1.380649e-23*300/noise_rp/(2*noise_step))}
Inoise xdut.d_n xdut.d_p dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
