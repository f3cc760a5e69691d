// ----------------------------------------------------------------------
// loop_cal_table_garbled.svh  Table header with no read time
// ----------------------------------------------------------------------
localparam int CAL_M_CYCLES       = 24;
localparam int CAL_TZC            = ;
localparam int CAL_WINDOW         = 15;
