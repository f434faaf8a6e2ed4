// Wake-up sequencer

`timescale 1ns/1ps

module noa_seq #(
    parameter int N_RELEASE = 20,
    parameter int N_READY = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic gain,
    output logic clamp,
    output logic ready,
    output logic gainq
);

    // Count widths
    localparam int TOTAL = N_RELEASE + N_READY;
    localparam int WIDTH = $clog2(TOTAL + 1);

    logic pd_meta;
    logic pd_sync;
    logic gain_meta;
    logic gain_sync;
    logic gain_change;
    logic ready_state;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // Synchronise PD and GAIN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
            gain_meta <= 1'b0;
            gain_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
            gain_meta <= gain;
            gain_sync <= gain_meta;
        end
    end

    assign gain_change = gain_sync != gainq;

    // Restart the count in power-down and while the taps differ from GAIN
    // Stop counting when done, so that only the clock tree toggles after READY.
    always_comb begin
        if (pd_sync || gain_change)
            count_next = '0;
        else if (count == WIDTH'(TOTAL))
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    // Count edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= count_next;
    end

    // Move the taps
    // Load GAINQ only while the registered clamp is already closed, so that the taps never move under a released output.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gainq <= 1'b0;
        else if (clamp)
            gainq <= gain_sync;
    end

    // Register outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clamp <= 1'b1;
            ready_state <= 1'b0;
        end else begin
            clamp <= count_next < WIDTH'(N_RELEASE);
            ready_state <= count_next == WIDTH'(TOTAL);
        end
    end

    // Drop READY without a clock edge
    // Compare the raw pin, because a change of GAIN with CLK stopped never reaches the synchroniser.
    assign ready = ready_state && gain == gainq;

endmodule
