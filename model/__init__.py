"""Error model of the TULSE read: firing equation, mismatch, ripple and calibration."""
