// Sequencer reset from unknown states

`timescale 1ns/1ps

module noa_seq_reset_tb;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'bx;
    logic gain = 1'bx;
    logic clamp;
    logic ready;
    logic gainq;
    logic after_reset = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;

    noa_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .gain(gain), .clamp(clamp), .ready(ready), .gainq(gainq));

`ifdef GATES
    // Take the netlist's flops from the list that the bench script writes beside it
`include "noa_seq_flops.svh"
`endif

    // Run the clock when enabled
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    function automatic logic known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic logic all_known();
        return known(clamp) && known(ready) && known(gainq);
    endfunction

    // Count unknown outputs after reset
    always @(negedge clk or posedge after_reset) begin
        if (after_reset) begin
            samples++;
            if (!all_known()) begin
                unknown_outputs++;
                $display("%t  unknown output: clamp=%b ready=%b gainq=%b", $realtime, clamp, ready, gainq);
            end
        end
    end

    // Catch an unknown output between samples
    always @(clamp or ready or gainq) begin
        if (after_reset && !all_known()) begin
            unknown_outputs++;
            $display("%t  output went unknown: clamp=%b ready=%b gainq=%b", $realtime, clamp, ready, gainq);
        end
    end

    // Force every flop unknown and release it
    // Stop without a count if any flop still reads 0 or 1, because the case would then not start unknown.
    task automatic scramble(input string name);
        int left_known;
`ifdef GATES
        force_flops();
        #1;
        release_flops();
        left_known = known_flops();
        $display("%t  %s: %0d flops of the netlist unknown", $realtime, name, FLOPS - left_known);
`else
        force dut.pd_meta = 1'bx;
        force dut.pd_sync = 1'bx;
        force dut.gain_meta = 1'bx;
        force dut.gain_sync = 1'bx;
        force dut.count = 'x;
        force dut.clamp = 1'bx;
        force dut.ready_state = 1'bx;
        force dut.gainq = 1'bx;
        #1;
        release dut.pd_meta;
        release dut.pd_sync;
        release dut.gain_meta;
        release dut.gain_sync;
        release dut.count;
        release dut.clamp;
        release dut.ready_state;
        release dut.gainq;
        left_known = known(dut.pd_meta) + known(dut.pd_sync) + known(dut.gain_meta) + known(dut.gain_sync)
                     + known(dut.clamp) + known(dut.ready_state) + known(dut.gainq);
        for (int i = 0; i < $bits(dut.count); i++) left_known += known(dut.count[i]);
        $display("%t  %s: every flop unknown", $realtime, name);
`endif
        if (left_known != 0) begin
            $display("%t  FAIL %s: %0d flops still known after the scramble", $realtime, name, left_known);
            $fatal(1, "scramble failed");
        end
        #1;
        if (known(clamp) || known(ready) || known(gainq))
            $display("%t  note: an output is known before reset: clamp=%b ready=%b gainq=%b", $realtime,
                     clamp, ready, gainq);
    endtask

    // Apply reset and check the reset state at once
    task automatic apply_reset(input string name);
        rst_n = 1'b0;
        #1;
        after_reset = 1'b1;
        $display("%t  %s: reset applied, clamp=%b ready=%b gainq=%b", $realtime, name, clamp, ready, gainq);
        if (clamp !== 1'b1 || ready !== 1'b0 || gainq !== 1'b0) begin
            unknown_outputs++;
            $display("%t  wrong reset state", $realtime);
        end
    endtask

    task automatic done(input string name);
        $display("%t  %s case done: clamp=%b ready=%b gainq=%b", $realtime, name, clamp, ready, gainq);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);

        // Reset with the clock stopped and PD and GAIN unknown
        scramble("clock stopped");
        apply_reset("clock stopped");
        #(PERIOD * 3);
        pd = 1'b1;
        gain = 1'b1;
        clock_on = 1'b1;
        #(PERIOD * 3);
        rst_n = 1'b1;
        #(PERIOD * 5);
        pd = 1'b0;
        #(PERIOD * 40);
        done("clock stopped");

        // Reset with the clock running and PD low
        after_reset = 1'b0;
        scramble("clock running");
        pd = 1'b0;
        gain = 1'b0;
        apply_reset("clock running");
        #(PERIOD * 3);
        rst_n = 1'b1;
        #(PERIOD * 40);
        done("clock running");

        // Reset mid-count with PD toggling
        after_reset = 1'b0;
        pd = 1'b1;
        #(PERIOD * 4);
        pd = 1'b0;
        #(PERIOD * 10);
        scramble("mid-count");
        apply_reset("mid-count");
        #(PERIOD * 2);
        rst_n = 1'b1;
        #(PERIOD * 40);
        done("mid-count");

        // Reset in a change of GAIN, then wake at gain 80
        after_reset = 1'b0;
        gain = 1'b1;
        #(PERIOD * 5);
        scramble("mid-change");
        apply_reset("mid-change");
        #(PERIOD * 2);
        rst_n = 1'b1;
        #(PERIOD * 40);
        done("mid-change");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
