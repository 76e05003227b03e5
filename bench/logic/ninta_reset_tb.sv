// Ninta sequencer reset test
`timescale 1ns/1ps

module ninta_reset_tb;

    localparam realtime PERIOD = 20;
    localparam int RESET_CYCLES = 4;
    localparam int IDLE_CYCLES = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        pg = 1'b1;
    logic        search = 1'b0;
    logic [15:0] key = 16'h3c5a;
    logic        write = 1'b0;
    logic [3:0]  waddr = 4'h9;
    logic [15:0] wdata = 16'hc3a5;
    logic [15:0] match = 16'hffff;

    logic        hit;
    logic [3:0]  index;
    logic        ready;
    logic        clash;
    logic [15:0] sl_key;
    logic        eval;
    logic        wl_en;
    logic [3:0]  addr;
    logic [15:0] data;

    ninta_seq sequencer (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown output bits
    wire [58:0] outputs = {hit, index, ready, clash, sl_key, eval, wl_en, addr, data};
    int samples = 0;
    int unknown = 0;

    task automatic sample(input string when);
        int found;
        found = 0;
        for (int position = 0; position < $bits(outputs); position++)
            if ($isunknown(outputs[position]))
                found++;
        samples++;
        unknown += found;
        if (found > 0)
            $display("UNKNOWN %s at %0.3f ns: %0d output bits, hit %b index %b ready %b clash %b sl_key %h eval %b wl_en %b addr %h data %h",
                     when, $realtime, found, hit, index, ready, clash, sl_key, eval, wl_en, addr, data);
    endtask

    // Hold reset with requests present, then release it with the inputs idle
    // Every flip-flop and rst_n itself start unknown, as at power-up, and rst_n falls
    // 0.5 ns later. A search and a write are requested throughout reset.
    initial begin
        search = 1'b1;
        write = 1'b1;
        #0.5;
        rst_n = 1'b0;
        #0.5;
        sample("reset asserted");
        repeat (RESET_CYCLES * 2) begin
            #(PERIOD / 2);
            sample("reset held");
        end

        search = 1'b0;
        write = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (IDLE_CYCLES * 2) begin
            #(PERIOD / 2);
            sample("reset released");
        end

        $display("ninta_reset_tb: %0d samples, %0d unknown output bits", samples, unknown);
        $finish;
    end

endmodule
