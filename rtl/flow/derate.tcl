# The platform's layer parasitics, then the 5% derate. The flow writes its SDC again after each
# stage without the derate, and sources this file after every read of that SDC, so each stage's
# repair and the final report see the derate; doowell/flow.py sources it for the sign-off timing.
source $::env(PLATFORM_DIR)/setRC.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05
