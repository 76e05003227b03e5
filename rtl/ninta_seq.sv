// Ninta sequencer
`timescale 1ns/1ps

module ninta_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pg,
    input  logic        search,
    input  logic [15:0] key,
    input  logic        write,
    input  logic [3:0]  waddr,
    input  logic [15:0] wdata,
    input  logic [15:0] match,
    output logic        hit,
    output logic [3:0]  index,
    output logic        ready,
    output logic        clash,
    output logic [15:0] sl_key,
    output logic        eval,
    output logic        wl_en,
    output logic [3:0]  addr,
    output logic [15:0] data
);

    logic awake;
    logic pause;
    logic search_window;
    logic write_window;
    logic miss_pending;
    logic [3:0] lowest;

    // Synchronise power-good
    // Awake is cleared at once by pg or rst_n low and set by the first edge that
    // sees both high. It is the reset of every other register, so their reset is
    // released just after a clock edge and never near one.
    wire power_good_n = rst_n & pg;

    always_ff @(posedge clk or negedge power_good_n) begin
        if (!power_good_n)
            awake <= 1'b0;
        else
            awake <= 1'b1;
    end

    assign ready = awake & ~pause;

    // Decode requests
    wire take_write  = ready & write;
    wire take_search = ready & search & ~write;
    wire collision   = ready & search & write;
    wire rejected    = ~ready & (search | write);

    // Find lowest match
    always_comb begin
        lowest = 4'd0;
        for (int row = 15; row >= 0; row--)
            if (match[row])
                lowest = 4'(row);
    end

    // Pause one cycle after a write
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)
            pause <= 1'b0;
        else
            pause <= take_write;
    end

    // Open windows
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            search_window <= 1'b0;
            write_window  <= 1'b0;
            miss_pending  <= 1'b0;
            clash         <= 1'b0;
        end else begin
            search_window <= take_search;
            write_window  <= take_write;
            miss_pending  <= collision;
            clash         <= clash | collision | rejected;
        end
    end

    // Register search key
    always_ff @(posedge clk or negedge awake) begin
        if (!awake)
            sl_key <= 16'd0;
        else if (take_search)
            sl_key <= key;
    end

    // Register write address and data
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            addr <= 4'd0;
            data <= 16'd0;
        end else if (take_write) begin
            addr <= waddr;
            data <= wdata;
        end
    end

    // Register answer
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            hit   <= 1'b0;
            index <= 4'd0;
        end else if (search_window) begin
            hit   <= |match;
            index <= lowest;
        end else if (miss_pending) begin
            hit   <= 1'b0;
            index <= 4'd0;
        end
    end

    // Gate windows with clock low. Each window register changes only just
    // after a rising edge, when clk is already high, so neither output glitches.
    assign eval  = search_window & ~clk;
    assign wl_en = write_window & ~clk;

endmodule
