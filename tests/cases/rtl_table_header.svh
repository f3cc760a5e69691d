// Loop of the table: drawn filter, pump law at code 16, Kv 248.2 MHz/V,
// control-port pole 15.0 MHz.
localparam int CAL_TZC = 67;
