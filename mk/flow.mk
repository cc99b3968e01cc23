# Calibration logic through the OpenROAD flow
