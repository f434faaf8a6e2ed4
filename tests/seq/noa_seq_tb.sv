// Sequencer self-checking bench

`timescale 1ns/1ps

module noa_seq_tb;

    localparam int N_RELEASE = 20;
    localparam int N_READY = 8;
    localparam int SYNC_EDGES = 2;
    localparam int CLOSE_EDGES = SYNC_EDGES + 1;
    localparam int MOVE_EDGES = SYNC_EDGES + 2;
    localparam int STOPPED_PERIODS = 50;
    localparam real PERIOD = 1000.0;
    localparam real GLITCH = 200.0;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic pd = 1'b1;
    logic gain = 1'b0;
    logic clamp;
    logic ready;
    logic gainq;
    logic clamp_sampled;
    realtime gain_moved = -1.0;
    int failures = 0;
    int edges = 0;
    int glitch_edges;
    int start;

    // Keep the default counts, so that the mapped netlist runs here too
    noa_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .gain(gain), .clamp(clamp), .ready(ready), .gainq(gainq));

    // Run the 1 MHz clock while enabled
    // Skip rising edges only, so that a restarted clock keeps its phase.
    always begin
        #(PERIOD / 2) clk = clock_on;
        #(PERIOD / 2) clk = 1'b0;
    end

    // Count rising edges
    always @(posedge clk) edges <= edges + 1;

    // Check the outputs on every edge
    always @(negedge clk) begin
        if (ready === 1'b1 && clamp !== 1'b0) fail("READY high while CLAMP is not low");
        if (ready === 1'b1 && gain !== gainq) fail("READY high while GAIN differs from GAINQ");
        if (rst_n === 1'b1 && !known(clamp, ready, gainq)) fail("unknown output");
        clamp_sampled = clamp;
    end

    // Check that CLAMP and GAINQ move only on a rising edge or in reset
    // Find the edge from the time, because the clock process may run after the output change in the same step.
    always @(clamp or gainq) begin
        if (rst_n !== 1'b0 && !on_rising_edge($realtime))
            fail("CLAMP or GAINQ changed away from a rising clock edge");
    end

    // Check that READY moves only on a rising edge, in reset or with GAIN
    always @(ready) begin
        if (rst_n !== 1'b0 && !on_rising_edge($realtime) && $realtime != gain_moved)
            fail("READY changed away from a rising clock edge and a change of GAIN");
    end

    // Check that the taps move only behind a clamp closed before the edge
    always @(gainq) begin
        if (rst_n === 1'b1 && clamp_sampled !== 1'b1)
            fail("GAINQ moved while the clamp was open");
    end

    function automatic bit on_rising_edge(input realtime now);
        longint picoseconds = longint'(now * 1000.0);
        longint half = longint'(PERIOD * 500.0);
        return picoseconds >= half && (picoseconds - half) % (2 * half) == 0;
    endfunction

    // Test each bit alone, because Icarus reads $isunknown of a concatenation wrongly.
    function automatic logic known(input logic a, input logic b, input logic c);
        return (a === 1'b0 || a === 1'b1) && (b === 1'b0 || b === 1'b1) && (c === 1'b0 || c === 1'b1);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("%t  FAIL %s (clamp=%b ready=%b gainq=%b gain=%b)", $realtime, what, clamp, ready, gainq, gain);
    endtask

    task automatic expect_outputs(input logic want_clamp, input logic want_ready, input logic want_gainq,
                                  input string where);
        if (clamp !== want_clamp || ready !== want_ready || gainq !== want_gainq)
            fail($sformatf("%s: want clamp=%b ready=%b gainq=%b", where, want_clamp, want_ready, want_gainq));
    endtask

    // Wait for the middle of the low phase
    task automatic settle(input int count);
        repeat (count) @(negedge clk);
        #(PERIOD / 4);
    endtask

    // Let PD fall, or reset end with PD low, and check both intervals in edges
    task automatic wake(input string name, input bit from_reset = 1'b0);
        if (from_reset)
            rst_n = 1'b1;
        else
            pd = 1'b0;
        count_wake(name, edges, N_RELEASE + SYNC_EDGES, gain);
    endtask

    // Count edges to release and from release to READY
    task automatic count_wake(input string name, input int start, input int want_release, input logic want_gainq);
        int release_edges;
        int ready_edges;
        int released;
        while (clamp !== 1'b0) begin
            @(posedge clk);
            #1;
            if (ready !== 1'b0) fail({name, ": READY before release"});
            if (edges - start > 100) begin
                fail({name, ": CLAMP never released"});
                return;
            end
        end
        release_edges = edges - start;
        released = edges;
        if (gainq !== want_gainq) fail({name, ": released at the wrong gain"});
        while (ready !== 1'b1) begin
            @(posedge clk);
            #1;
            if (clamp !== 1'b0) fail({name, ": CLAMP high again before READY"});
            if (gainq !== want_gainq) fail({name, ": GAINQ moved after release"});
            if (edges - released > 100) begin
                fail({name, ": READY never rose"});
                return;
            end
        end
        ready_edges = edges - released;
        $display("%t  %s: release after %0d edges (want %0d), READY %0d edges later (want %0d), gainq=%b",
                 $realtime, name, release_edges, want_release, ready_edges, N_READY, gainq);
        if (release_edges != want_release) fail({name, ": wrong release interval"});
        if (ready_edges != N_READY) fail({name, ": wrong READY interval"});
    endtask

    // Change GAIN and check that READY falls at once when the pin leaves GAINQ
    task automatic set_gain(input logic value, input string name);
        gain_moved = $realtime;
        gain = value;
        #1;
        if (value !== gainq && ready !== 1'b0) fail({name, ": READY still high with GAIN unlike GAINQ"});
    endtask

    // Count edges from a change of GAIN to the clamp, the taps, release and READY
    // Pass want_close = 0 when the clamp is closed already.
    task automatic count_change(input string name, input int start, input logic want_gainq,
                                input int want_close, input int want_move);
        logic held_gainq = gainq;
        int close_edges;
        int move_edges;
        while (clamp !== 1'b1) begin
            @(posedge clk);
            #1;
            if (gainq !== held_gainq) fail({name, ": GAINQ moved before the clamp closed"});
            if (edges - start > 100) begin
                fail({name, ": CLAMP never closed"});
                return;
            end
        end
        close_edges = edges - start;
        if (ready !== 1'b0) fail({name, ": READY high with the clamp closed"});
        while (gainq !== want_gainq) begin
            @(posedge clk);
            #1;
            if (clamp !== 1'b1) fail({name, ": CLAMP released before GAINQ moved"});
            if (ready !== 1'b0) fail({name, ": READY before GAINQ moved"});
            if (edges - start > 100) begin
                fail({name, ": GAINQ never moved"});
                return;
            end
        end
        move_edges = edges - start;
        $display("%t  %s: clamp closed after %0d edges (want %0d), GAINQ moved after %0d (want %0d)",
                 $realtime, name, close_edges, want_close, move_edges, want_move);
        if (close_edges != want_close) fail({name, ": wrong clamp interval"});
        if (move_edges != want_move) fail({name, ": wrong GAINQ interval"});
        count_wake(name, edges, N_RELEASE, want_gainq);
    endtask

    // Raise PD and check the outputs return within the synchroniser delay
    task automatic sleep(input string name);
        pd = 1'b1;
        repeat (SYNC_EDGES + 1) @(posedge clk);
        #1;
        expect_outputs(1'b1, 1'b0, gainq, {name, ": power-down"});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 12);
        $display("sequencer bench: N_RELEASE=%0d N_READY=%0d", N_RELEASE, N_READY);

        // Power up from unknown flops
        $display("%t  case power-up", $realtime);
        #1;
        if (known(clamp, ready, gainq))
            $display("%t  note: outputs known before reset", $realtime);
        rst_n = 1'b0;
        #(PERIOD / 4);
        expect_outputs(1'b1, 1'b0, 1'b0, "in reset");
        settle(3);
        expect_outputs(1'b1, 1'b0, 1'b0, "in reset, clock running");

        // Release reset in power-down
        rst_n = 1'b1;
        settle(5);
        expect_outputs(1'b1, 1'b0, 1'b0, "power-down after reset");

        // Wake up
        $display("%t  case first wake-up", $realtime);
        wake("first wake-up");

        // Hold after READY
        settle(40);
        expect_outputs(1'b0, 1'b1, 1'b0, "held after READY");

        // Re-enter after READY
        $display("%t  case PD after READY", $realtime);
        sleep("PD after READY");
        settle(10);
        expect_outputs(1'b1, 1'b0, 1'b0, "PD held");
        wake("wake after READY");

        // Re-enter in the release count
        $display("%t  case PD in the release count", $realtime);
        sleep("before release count");
        settle(5);
        pd = 1'b0;
        settle(10);
        expect_outputs(1'b1, 1'b0, 1'b0, "release count under way");
        sleep("PD in release count");
        settle(4);
        wake("wake after release count");

        // Re-enter in the READY count
        $display("%t  case PD in the READY count", $realtime);
        sleep("before READY count");
        settle(5);
        pd = 1'b0;
        settle(N_RELEASE + SYNC_EDGES + 3);
        expect_outputs(1'b0, 1'b0, 1'b0, "READY count under way");
        sleep("PD in READY count");
        settle(4);
        wake("wake after READY count");

        // Pulse PD for one cycle
        $display("%t  case one-cycle PD pulse", $realtime);
        settle(10);
        pd = 1'b1;
        settle(1);
        pd = 1'b0;
        repeat (SYNC_EDGES + 1) @(posedge clk);
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "after one-cycle pulse");
        settle(N_RELEASE + N_READY + 5);
        expect_outputs(1'b0, 1'b1, 1'b0, "ready again after pulse");

        // Glitch PD between two edges
        $display("%t  case PD glitch between edges", $realtime);
        settle(1);
        pd = 1'b1;
        #(GLITCH);
        pd = 1'b0;
        settle(N_RELEASE + N_READY + 5);
        expect_outputs(1'b0, 1'b1, 1'b0, "READY held through glitch");

        // Glitch PD across a rising edge
        // Expect a full new wake-up, because the first synchroniser flop captures the glitch.
        $display("%t  case PD glitch across an edge", $realtime);
        @(negedge clk);
        #(PERIOD / 2 - GLITCH / 2);
        pd = 1'b1;
        #(GLITCH);
        pd = 1'b0;
        glitch_edges = edges;
        repeat (SYNC_EDGES + 1) @(posedge clk);
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "glitch captured");
        count_wake("wake after captured glitch", glitch_edges, N_RELEASE + SYNC_EDGES, 1'b0);

        // Reset in the count
        $display("%t  case reset in the count", $realtime);
        sleep("before reset case");
        settle(5);
        pd = 1'b0;
        settle(12);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "asynchronous reset");
        settle(3);
        expect_outputs(1'b1, 1'b0, 1'b0, "reset held with PD low");

        // End reset with PD already low, as the supply leaf does
        $display("%t  case reset ends after PD falls", $realtime);
        wake("wake from reset", 1'b1);

        // Raise GAIN after READY
        $display("%t  case GAIN rises after READY", $realtime);
        settle(5);
        set_gain(1'b1, "GAIN rises after READY");
        count_change("GAIN rises after READY", edges, 1'b1, CLOSE_EDGES, MOVE_EDGES);
        settle(5);
        expect_outputs(1'b0, 1'b1, 1'b1, "held at gain 80");

        // Lower GAIN after READY
        $display("%t  case GAIN falls after READY", $realtime);
        set_gain(1'b0, "GAIN falls after READY");
        count_change("GAIN falls after READY", edges, 1'b0, CLOSE_EDGES, MOVE_EDGES);
        settle(5);
        expect_outputs(1'b0, 1'b1, 1'b0, "held at gain 20");

        // Change GAIN again in the release count
        // Expect the taps to move SYNC_EDGES + 1 edges after the second change and the count to start again there.
        $display("%t  case GAIN changes in the release count", $realtime);
        set_gain(1'b1, "first change");
        settle(MOVE_EDGES + 10);
        expect_outputs(1'b1, 1'b0, 1'b1, "release count under way at gain 80");
        set_gain(1'b0, "second change in the release count");
        count_change("GAIN changes in the release count", edges, 1'b0, 0, SYNC_EDGES + 1);
        settle(3);
        expect_outputs(1'b0, 1'b1, 1'b0, "ready after the second change");

        // Change GAIN again in the READY count
        $display("%t  case GAIN changes in the READY count", $realtime);
        set_gain(1'b1, "first change");
        settle(MOVE_EDGES + N_RELEASE + 3);
        expect_outputs(1'b0, 1'b0, 1'b1, "READY count under way at gain 80");
        set_gain(1'b0, "second change in the READY count");
        count_change("GAIN changes in the READY count", edges, 1'b0, CLOSE_EDGES, MOVE_EDGES);
        settle(3);
        expect_outputs(1'b0, 1'b1, 1'b0, "ready after the change in the READY count");

        // Change GAIN twice in a row, one period apart
        // Expect the clamp to close for one full count with the taps held, because the synchroniser saw the pulse.
        // READY follows the pin back up until the clamp closes.
        $display("%t  case two changes of GAIN in a row", $realtime);
        set_gain(1'b1, "first of two changes");
        start = edges;
        settle(1);
        set_gain(1'b0, "second of two changes");
        if (ready !== 1'b1) fail("two changes: READY not back with GAIN at GAINQ");
        while (clamp !== 1'b1 && edges - start <= 100) begin
            @(posedge clk);
            #1;
        end
        $display("%t  two changes: clamp closed after %0d edges (want %0d)", $realtime, edges - start, CLOSE_EDGES);
        if (edges - start != CLOSE_EDGES) fail("two changes: wrong clamp interval");
        expect_outputs(1'b1, 1'b0, 1'b0, "two changes, clamp closed");
        count_wake("two changes in a row", edges, N_RELEASE, 1'b0);

        // Glitch GAIN between two edges
        $display("%t  case GAIN glitch between edges", $realtime);
        settle(1);
        set_gain(1'b1, "glitch up");
        expect_outputs(1'b0, 1'b0, 1'b0, "READY low in the glitch");
        #(GLITCH);
        set_gain(1'b0, "glitch down");
        expect_outputs(1'b0, 1'b1, 1'b0, "READY back after the glitch");
        settle(N_RELEASE + N_READY + 5);
        expect_outputs(1'b0, 1'b1, 1'b0, "held through the GAIN glitch");

        // Raise PD during a change
        // Expect the taps to move in power-down, because the clamp is closed there too.
        $display("%t  case PD during a change of GAIN", $realtime);
        set_gain(1'b1, "change before PD");
        settle(1);
        sleep("PD during a change");
        settle(10);
        expect_outputs(1'b1, 1'b0, 1'b1, "PD held after a change");
        wake("wake after PD during a change");

        // Change GAIN in power-down
        $display("%t  case GAIN falls in power-down", $realtime);
        sleep("before the change in power-down");
        settle(3);
        set_gain(1'b0, "change in power-down");
        settle(MOVE_EDGES + 2);
        expect_outputs(1'b1, 1'b0, 1'b0, "taps moved in power-down");
        wake("wake after a change in power-down");

        // Change GAIN with CLK stopped
        // Expect READY low at once and held, with CLAMP and GAINQ as they were, because no edge reaches the logic.
        $display("%t  case GAIN changes with CLK stopped", $realtime);
        settle(5);
        clock_on = 1'b0;
        set_gain(1'b1, "change with CLK stopped");
        for (int period = 0; period < STOPPED_PERIODS; period++) begin
            #(PERIOD);
            if (ready !== 1'b0 || clamp !== 1'b0 || gainq !== 1'b0)
                fail($sformatf("CLK stopped, period %0d: want clamp=0 ready=0 gainq=0", period));
        end
        $display("%t  CLK stopped for %0d periods: clamp=%b ready=%b gainq=%b", $realtime, STOPPED_PERIODS,
                 clamp, ready, gainq);
        clock_on = 1'b1;
        count_change("GAIN change after CLK restarts", edges, 1'b1, CLOSE_EDGES, MOVE_EDGES);

        // Wake from reset with GAIN high
        // Expect one edge more than a wake-up at gain 20, because the synchronised GAIN first reaches GAINQ then.
        $display("%t  case wake-up from reset with GAIN high", $realtime);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, 1'b0, "reset at gain 80");
        settle(3);
        rst_n = 1'b1;
        start = edges;
        while (gainq !== 1'b1 && edges - start <= 100) begin
            @(posedge clk);
            #1;
            if (clamp !== 1'b1) fail("wake-up at gain 80: CLAMP released before GAINQ moved");
        end
        $display("%t  wake-up at gain 80: GAINQ moved after %0d edges (want %0d)", $realtime, edges - start,
                 SYNC_EDGES + 1);
        if (edges - start != SYNC_EDGES + 1) fail("wake-up at gain 80: wrong GAINQ interval");
        count_wake("wake-up from reset at gain 80", start, N_RELEASE + SYNC_EDGES + 1, 1'b1);

        // Wake from PD with GAIN rising as PD falls
        $display("%t  case GAIN rises as PD falls", $realtime);
        sleep("before GAIN with PD");
        set_gain(1'b0, "GAIN low in power-down");
        settle(MOVE_EDGES + 2);
        expect_outputs(1'b1, 1'b0, 1'b0, "power-down at gain 20");
        start = edges;
        pd = 1'b0;
        set_gain(1'b1, "GAIN rises as PD falls");
        count_wake("GAIN rises as PD falls", start, N_RELEASE + SYNC_EDGES + 1, 1'b1);

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 5000);
        $display("%t  FAIL watchdog", $realtime);
        $display("failures = %0d", failures + 1);
        $fatal(1, "watchdog");
    end

endmodule
