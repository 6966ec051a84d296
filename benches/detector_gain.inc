* Detector gain G as stated in doc/datasheet.rst: LO Vppd = G x (AMP_OUT - AMP_REF)
* G puts the largest and smallest ratio of the top bench's six runs (three
* corners, both VTUNE ends, extracted core and buffer) equally far from it.
.param detector_gain=4.51
.csparam gain={detector_gain}
