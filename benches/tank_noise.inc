* seeded start-up noise across the tank drains
* White current of density 4kT/Rp, with Rp the tank loss at the drains (200 to
* 350 Ohm differential over VTUNE), resampled every noise_step. trrandom follows
* .option seed, trnoise would not. The including deck must name its top Xdut.
.param noise_rp=300 noise_step=1p
.param noise_sigma={sqrt(4*1.380649e-23*300/noise_rp/(2*noise_step))}
Inoise xdut.d_n xdut.d_p dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
