// Ninta sequencer
`timescale 1ns/1ps

module ninta_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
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
    output logic [15:0] data,
    output logic        sleep,
    output logic        clamp
);

    logic draining;
    logic search_window;
    logic write_window;
    logic miss_pending;
    logic [3:0] lowest;

    // Keep every isolation AND and its nets through synthesis. In sleep the
    // match ports float, so each port must see only its own AND input.
    (* keep *) (* dont_touch = "true" *) logic        match_enable;
    (* keep *) (* dont_touch = "true" *) logic [15:0] match_gated;

    // Isolate match inputs
    for (genvar row = 0; row < 16; row++) begin : isolation
        (* keep *) (* dont_touch = "true" *)
        sg13g2_and2_1 and_cell (
            .X(match_gated[row]),
            .A(match[row]),
            .B(match_enable)
        );
    end

    // Decode requests
    wire take_write  = ready & write;
    wire take_search = ready & search & ~write;
    wire collision   = ready & search & write;
    wire rejected    = ~ready & (search | write);

    // Find lowest match
    always_comb begin
        lowest = 4'd0;
        for (int row = 15; row >= 0; row--)
            if (match_gated[row])
                lowest = 4'(row);
    end

    // Power modes and ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sleep        <= 1'b1;
            clamp        <= 1'b1;
            match_enable <= 1'b0;
            draining     <= 1'b0;
            ready        <= 1'b0;
        end else if (sleep) begin
            if (enable)
                sleep <= 1'b0;
        end else if (clamp) begin
            if (enable) begin
                clamp        <= 1'b0;
                match_enable <= 1'b1;
                ready        <= 1'b1;
            end else begin
                sleep <= 1'b1;
            end
        end else if (draining) begin
            sleep        <= 1'b1;
            clamp        <= 1'b1;
            match_enable <= 1'b0;
            draining     <= 1'b0;
        end else if (!enable) begin
            draining <= 1'b1;
            ready    <= 1'b0;
        end else begin
            ready <= ~take_write;
        end
    end

    // Open windows
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sl_key <= 16'd0;
        else if (take_search)
            sl_key <= key;
    end

    // Register write address and data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr <= 4'd0;
            data <= 16'd0;
        end else if (take_write) begin
            addr <= waddr;
            data <= wdata;
        end
    end

    // Register answer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit   <= 1'b0;
            index <= 4'd0;
        end else if (search_window) begin
            hit   <= |match_gated;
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
