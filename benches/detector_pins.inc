* detector pins, a few fF and a DC voltmeter each
Camp_out AMP_OUT 0 3f
Ramp_out AMP_OUT 0 10meg
Camp_ref AMP_REF 0 3f
Ramp_ref AMP_REF 0 10meg
