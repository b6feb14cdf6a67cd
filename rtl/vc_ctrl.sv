// READY of vitalclock, raised a fixed number of CLK cycles after hold or a MODEI change.

module vc_ctrl (
    input  logic clk,
    input  logic hold,   // asynchronous reset, active high
    input  logic mode,   // MODEI, 1 = performance
    output logic ready
);

    localparam int unsigned CountWidth = 7;
    localparam logic [CountWidth-1:0] CyclesPerformance = 7'd80;
    localparam logic [CountWidth-1:0] CyclesVoice = 7'd20;

    // Rising CLK edges are numbered from the event (hold falling or MODEI changing), the first
    // edge after it being edge 1. READY rises just after edge 80 if MODEI is 1 after the event,
    // and just after edge 20 if it is 0. After a MODEI change READY falls just after edge 3, where
    // the change leaves the synchroniser. The count starts from 3 in both cases, because after
    // hold the count logic leaves reset just after edge 3.
    localparam logic [CountWidth-1:0] EdgesSeen = 7'd3;

    // RESET SYNCHRONISER
    // Three stages, so that the MODEI chain below is full before the count leaves reset and the
    // mode present when hold ends is never taken for a change.
    logic [2:0] reset_stages;
    logic       run;  // low while the count logic is held in reset

    always_ff @(posedge clk or posedge hold) begin
        if (hold) reset_stages <= '0;
        else      reset_stages <= {reset_stages[1:0], 1'b1};
    end

    assign run = reset_stages[2];

    // MODEI SYNCHRONISER AND CHANGE DETECTOR
    // Cleared by hold itself rather than by run, so that it fills while the count is held.
    logic mode_meta, mode_sync, mode_last;
    logic mode_changed;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
            mode_last <= 1'b0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
        end
    end

    assign mode_changed = mode_sync != mode_last;

    // COUNT AND READY
    logic [CountWidth-1:0] edges;
    logic [CountWidth-1:0] target;

    assign target = mode_sync ? CyclesPerformance : CyclesVoice;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            edges <= EdgesSeen;
            ready <= 1'b0;
        end else if (mode_changed) begin
            edges <= EdgesSeen;
            ready <= 1'b0;
        end else if (!ready) begin
            edges <= edges + 1'b1;
            ready <= edges == target - 1'b1;
        end
    end

endmodule
