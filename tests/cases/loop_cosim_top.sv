// ----------------------------------------------------------------------
// loop_cosim_top.sv  Wrapper parameters for the loop tests
// ----------------------------------------------------------------------
module cosim_top #(
    parameter logic [5:0]  M_CYCLES           = 6'd24,
    parameter logic [7:0]  TZC_CYCLES         = 8'd61,
    parameter int          ACQUIRE_CYCLES     = 750
) ();
endmodule
