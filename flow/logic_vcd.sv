// VCD of the logic testbench

`timescale 1ns / 1ps

// Dump the device under test of tests/logic/tb_sar_logic.sv when +vcd=FILE is
// given, which is how the flow takes its switching activity from that bench.
module logic_vcd;

    string file;

    initial begin
        if ($value$plusargs("vcd=%s", file)) begin
            $dumpfile(file);
            $dumpvars(0, tb_sar_logic.dut);
        end
    end

endmodule
