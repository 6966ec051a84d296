* Detector gain G as stated in doc/datasheet.rst: LO Vppd = G x (AMP_OUT - AMP_REF)
.param detector_gain=4.38
.csparam gain={detector_gain}
