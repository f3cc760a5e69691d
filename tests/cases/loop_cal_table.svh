// ----------------------------------------------------------------------
// loop_cal_table.svh  Calibration table header for the loop tests
// ----------------------------------------------------------------------
localparam int CAL_STEP_FRAC      = 131072;
localparam int CAL_M_CYCLES       = 24;
localparam int CAL_TZC            = 57;
localparam int CAL_WINDOW         = 12;
