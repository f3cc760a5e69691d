// ------------------------------------------------------------------
// modulus_probe.sv  Modulus record of tb_loop from the hold's release
// ------------------------------------------------------------------
`timescale 1ns/1fs

module modulus_probe;

    localparam int EDGES = 1500;

    int     count   = 0;
    bit     started = 1'b0;
    integer file;

    initial file = $fopen("modulus.txt", "w");

    // The modulus registered at an edge is read just after it.
    always @(posedge tb_loop.dut.modulator.clk) begin
        if (!started && !tb_loop.dut.modulator.hold && tb_loop.dut.step == 3'd3)
            started = 1'b1;
        if (started) begin
            #0.01 $fdisplay(file, "%0d", tb_loop.dut.modulator.p);
            count++;
            if (count == EDGES) begin
                $fclose(file);
                $display("modulus_probe edges = %0d word %0d", count, tb_loop.dut.frac);
                $finish;
            end
        end
    end

endmodule
