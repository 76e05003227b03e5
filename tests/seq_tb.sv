// Sequencer directed testbench
`timescale 1ns/1ps

module seq_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        search = 1'b0;
    logic [15:0] key = 16'd0;
    logic        write = 1'b0;
    logic [3:0]  waddr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] match;

    logic        hit;
    logic [3:0]  index;
    logic        ready;
    logic        clash;
    logic [15:0] sl_key;
    logic        eval;
    logic        wl_en;
    logic [3:0]  addr;
    logic [15:0] data;
    logic        sleep;
    logic        clamp;

    logic [15:0] stored [16];
    logic        write_open = 1'b0;
    logic [3:0]  write_addr;
    logic [15:0] write_data;
    int          edges = 0;
    int          half_periods = 0;
    int          checks = 0;
    int          failures = 0;

    ninta_seq dut (.*);

    // Run clock
    // The first rising edge is at 10 ns. A stopped clock stays low for whole
    // periods. The half-period count bounds the run if a task hangs.
    initial forever begin
        #10;
        if (clock_on)
            clk = 1'b1;
        #10;
        clk = 1'b0;
        half_periods += 2;
        if (half_periods > 20000)
            $fatal(1, "seq_tb: watchdog after %0d half periods", half_periods);
    end

    always @(posedge clk)
        edges++;

    // Check one condition
    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL edge %0d at %0t ps: %s", edges, $time, what);
        end
    endtask

    // Model match lines
    // Sense outputs float while the macro is clamped and rest high outside
    // evaluation. The 0.3 ns delay stands in for the sense hold after eval falls.
    function automatic logic [15:0] compare(input logic [15:0] word);
        for (int row = 0; row < 16; row++)
            compare[row] = (stored[row] == word);
    endfunction

    always @(eval or clamp or sl_key)
        match <= #0.3 clamp ? 16'hxxxx : (eval ? compare(sl_key) : 16'hffff);

    // Model writes
    always @(posedge wl_en) begin
        write_open = 1'b1;
        write_addr = addr;
        write_data = data;
        stored[addr] = data;
    end

    // Check addr and data hold as wl_en closes
    always @(negedge wl_en) if (write_open) begin
        write_open = 1'b0;
        #0.1;
        check(addr === write_addr && data === write_data,
              $sformatf("addr and data held as wl_en closes (%h %h, was %h %h)",
                        addr, data, write_addr, write_data));
    end

    // Check windows against clock
    always @(posedge eval or posedge wl_en)
        check(clk === 1'b0, "eval and wl_en rise only while clk is low");

    always @(posedge clk) begin
        #0.05;
        check(eval === 1'b0 && wl_en === 1'b0, "eval and wl_en low while clk is high");
    end

    // Check outputs known
    // Reduce with XOR rather than $isunknown, which returns 1 for some known
    // concatenations in this Icarus version.
    function automatic logic known(input logic [127:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic logic outputs_known();
        return known({hit, index, ready, clash, sl_key, eval, wl_en, addr, data, sleep, clamp});
    endfunction

    always @(negedge clk)
        check(outputs_known(), "no unknown output");

    // Present one request and return in the low phase after its edge
    task automatic step(input logic do_search, input logic [15:0] search_key,
                        input logic do_write, input logic [3:0] entry,
                        input logic [15:0] word);
        search = do_search;
        key    = search_key;
        write  = do_write;
        waddr  = entry;
        wdata  = word;
        @(posedge clk);
        @(negedge clk);
        #1;
        search = 1'b0;
        write  = 1'b0;
    endtask

    task automatic idle();
        step(1'b0, 16'd0, 1'b0, 4'd0, 16'd0);
    endtask

    task automatic ask(input logic [15:0] word);
        step(1'b1, word, 1'b0, 4'd0, 16'd0);
    endtask

    task automatic store(input logic [3:0] entry, input logic [15:0] word);
        step(1'b0, 16'd0, 1'b1, entry, word);
    endtask

    task automatic ask_and_store(input logic [15:0] search_key, input logic [3:0] entry,
                                 input logic [15:0] word);
        step(1'b1, search_key, 1'b1, entry, word);
    endtask

    // Compare mode and answer
    task automatic expect_mode(input logic want_sleep, input logic want_clamp,
                               input logic want_ready, input string where);
        check(sleep === want_sleep && clamp === want_clamp && ready === want_ready
              && dut.match_enable === ~want_clamp,
              $sformatf("%s: sleep %b clamp %b ready %b isolation open %b, expected %b %b %b %b",
                        where, sleep, clamp, ready, dut.match_enable,
                        want_sleep, want_clamp, want_ready, ~want_clamp));
    endtask

    task automatic expect_answer(input logic want_hit, input logic [3:0] want_index,
                                 input string where);
        check(hit === want_hit && index === want_index,
              $sformatf("%s: hit %b index %0d, expected %b %0d",
                        where, hit, index, want_hit, want_index));
    endtask

    task automatic expect_windows(input logic want_eval, input logic want_wl_en,
                                  input string where);
        check(eval === want_eval && wl_en === want_wl_en,
              $sformatf("%s: eval %b wl_en %b, expected %b %b",
                        where, eval, wl_en, want_eval, want_wl_en));
    endtask

    task automatic expect_clash(input logic want, input string where);
        check(clash === want, $sformatf("%s: clash %b, expected %b", where, clash, want));
    endtask

    // Reset in the low phase
    task automatic reset_macro();
        enable = 1'b0;
        rst_n  = 1'b0;
        #1;
        expect_mode(1'b1, 1'b1, 1'b0, "reset");
        expect_clash(1'b0, "reset");
        rst_n = 1'b1;
    endtask

    // Wake and check edges 0 and 1
    task automatic wake();
        enable = 1'b1;
        idle();
        expect_mode(1'b0, 1'b1, 1'b0, "wake edge 0");
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "wake edge 1");
    endtask

    function automatic logic [15:0] pattern_word(input int entry);
        return 16'h5a00 ^ (16'(entry) * 16'h1111);
    endfunction

    int wake_edge;

    initial begin
        for (int row = 0; row < 16; row++)
            stored[row] = {4'(row), 12'h3c5};

        $display("seq_tb: reset");
        #1;
        rst_n = 1'b0;
        #1;
        expect_mode(1'b1, 1'b1, 1'b0, "asynchronous reset");
        expect_answer(1'b0, 4'd0, "asynchronous reset");
        expect_clash(1'b0, "asynchronous reset");
        expect_windows(1'b0, 1'b0, "asynchronous reset");
        check(sl_key === 16'd0 && addr === 4'd0 && data === 16'd0, "reset clears sl_key, addr and data");
        check(outputs_known(), "no unknown output in reset");
        enable = 1'b1;
        ask(stored[1]);
        store(4'd2, 16'hdead);
        expect_mode(1'b1, 1'b1, 1'b0, "reset held with requests");
        expect_clash(1'b0, "reset held with requests");
        enable = 1'b0;
        rst_n  = 1'b1;
        idle();
        idle();
        expect_mode(1'b1, 1'b1, 1'b0, "asleep after reset");

        $display("seq_tb: wake-up timing");
        enable = 1'b1;
        idle();
        wake_edge = edges;
        expect_mode(1'b0, 1'b1, 1'b0, "wake edge 0");
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "wake edge 1");
        ask(stored[6]);
        check(edges - wake_edge == 2, "first search sampled at edge 2");
        expect_windows(1'b1, 1'b0, "first search");
        expect_answer(1'b0, 4'd0, "before first answer");
        idle();
        check(edges - wake_edge == 3, "first answer at edge 3");
        expect_answer(1'b1, 4'd6, "first answer");
        expect_windows(1'b0, 1'b0, "after first answer");
        expect_clash(1'b0, "wake-up");

        $display("seq_tb: write followed by write at the next edge");
        reset_macro();
        wake();
        store(4'd0, 16'h0000);
        expect_mode(1'b0, 1'b0, 1'b0, "write accepted");
        expect_windows(1'b0, 1'b1, "write accepted");
        check(addr === 4'd0 && data === 16'h0000, "first write registered");
        store(4'd1, 16'hffff);
        expect_mode(1'b0, 1'b0, 1'b1, "write rejected");
        expect_windows(1'b0, 1'b0, "write rejected");
        expect_clash(1'b1, "write rejected");
        check(addr === 4'd0 && data === 16'h0000, "rejected write leaves addr and data");
        check(stored[1] === {4'd1, 12'h3c5}, "rejected write leaves entry 1");
        store(4'd1, 16'hffff);
        expect_windows(1'b0, 1'b1, "write presented again");
        check(addr === 4'd1 && data === 16'hffff, "second write registered");
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "after second write");
        check(stored[0] === 16'h0000 && stored[1] === 16'hffff, "entries 0 and 1 written");

        $display("seq_tb: write then search at n+2");
        reset_macro();
        wake();
        store(4'd5, 16'hbeef);
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "ready again at n+1");
        ask(16'hbeef);
        expect_windows(1'b1, 1'b0, "search at n+2");
        idle();
        expect_answer(1'b1, 4'd5, "search at n+2");
        expect_clash(1'b0, "write then search");

        $display("seq_tb: back-to-back searches and a miss");
        ask(stored[2]);
        ask(16'h7777);
        expect_answer(1'b1, 4'd2, "first of two searches");
        expect_windows(1'b1, 1'b0, "second of two searches");
        idle();
        expect_answer(1'b0, 4'd0, "absent key");
        idle();
        idle();
        expect_answer(1'b0, 4'd0, "answer held");
        expect_clash(1'b0, "back-to-back searches");

        $display("seq_tb: search and write together");
        ask(stored[9]);
        idle();
        expect_answer(1'b1, 4'd9, "search before collision");
        ask_and_store(stored[9], 4'd7, 16'h1234);
        expect_mode(1'b0, 1'b0, 1'b0, "collision");
        expect_windows(1'b0, 1'b1, "collision");
        expect_clash(1'b1, "collision");
        check(addr === 4'd7 && data === 16'h1234, "collision performs the write");
        idle();
        expect_answer(1'b0, 4'd0, "collision answered as a miss");
        expect_mode(1'b0, 1'b0, 1'b1, "after collision");
        check(stored[7] === 16'h1234, "collision wrote entry 7");
        ask(16'h1234);
        idle();
        expect_answer(1'b1, 4'd7, "search for the collision write");

        $display("seq_tb: every entry and lowest-index priority");
        reset_macro();
        wake();
        for (int row = 0; row < 16; row++) begin
            store(4'(row), pattern_word(row));
            idle();
        end
        ask(pattern_word(0));
        for (int row = 1; row < 16; row++) begin
            ask(pattern_word(row));
            expect_answer(1'b1, 4'(row - 1), $sformatf("entry %0d", row - 1));
        end
        idle();
        expect_answer(1'b1, 4'd15, "entry 15");
        store(4'd4, 16'ha5a5);
        idle();
        store(4'd11, 16'ha5a5);
        idle();
        ask(16'ha5a5);
        idle();
        expect_answer(1'b1, 4'd4, "entries 4 and 11 both match");
        expect_clash(1'b0, "priority");

        $display("seq_tb: sleep entry with a search at the edge");
        enable = 1'b0;
        ask(pattern_word(12));
        expect_mode(1'b0, 1'b0, 1'b0, "sleep entry edge");
        expect_windows(1'b1, 1'b0, "search at sleep entry");
        idle();
        expect_answer(1'b1, 4'd12, "search at sleep entry");
        expect_mode(1'b1, 1'b1, 1'b0, "asleep one edge later");
        expect_clash(1'b0, "sleep entry");

        $display("seq_tb: clock stopped low in sleep");
        clock_on = 1'b0;
        repeat (25) begin
            #20;
            check(clk === 1'b0, "clock stopped low");
            check(!known(match), "match floats in sleep");
            check(outputs_known(), "no unknown output with the clock stopped");
        end
        expect_mode(1'b1, 1'b1, 1'b0, "clock stopped");
        expect_answer(1'b1, 4'd12, "answer held with the clock stopped");
        clock_on = 1'b1;
        enable = 1'b1;
        idle();
        wake_edge = edges;
        expect_mode(1'b0, 1'b1, 1'b0, "restart edge 0");
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "restart edge 1");
        ask(pattern_word(3));
        idle();
        check(edges - wake_edge == 3, "answer at edge 3 after restart");
        expect_answer(1'b1, 4'd3, "first search after restart");
        expect_clash(1'b0, "restart");

        $display("seq_tb: request while asleep");
        enable = 1'b0;
        idle();
        idle();
        expect_mode(1'b1, 1'b1, 1'b0, "asleep");
        ask(pattern_word(8));
        expect_windows(1'b0, 1'b0, "search while asleep");
        expect_clash(1'b1, "search while asleep");
        check(sl_key === pattern_word(3), "search while asleep leaves sl_key");
        store(4'd8, 16'h0bad);
        expect_windows(1'b0, 1'b0, "write while asleep");
        idle();
        expect_answer(1'b1, 4'd3, "answer held through rejected requests");
        check(stored[8] === pattern_word(8), "write while asleep leaves entry 8");

        $display("seq_tb: wake-up abandoned at edge 1");
        reset_macro();
        enable = 1'b1;
        idle();
        expect_mode(1'b0, 1'b1, 1'b0, "abandoned wake edge 0");
        enable = 1'b0;
        idle();
        expect_mode(1'b1, 1'b1, 1'b0, "abandoned wake edge 1");
        expect_clash(1'b0, "abandoned wake-up");

        $display("seq_tb: request while waking");
        enable = 1'b1;
        idle();
        ask(pattern_word(1));
        expect_mode(1'b0, 1'b0, 1'b1, "search at wake edge 1");
        expect_windows(1'b0, 1'b0, "search at wake edge 1");
        expect_clash(1'b1, "search at wake edge 1");

        $display("seq_tb: sleep entry with a write and a request one edge later");
        reset_macro();
        wake();
        enable = 1'b0;
        store(4'd14, 16'h7e57);
        expect_mode(1'b0, 1'b0, 1'b0, "write at sleep entry");
        expect_windows(1'b0, 1'b1, "write at sleep entry");
        ask(16'h7e57);
        expect_mode(1'b1, 1'b1, 1'b0, "asleep after write");
        expect_windows(1'b0, 1'b0, "search during sleep entry");
        expect_clash(1'b1, "search during sleep entry");
        check(stored[14] === 16'h7e57, "write at sleep entry completed");

        $display("seq_tb: enable back high at the second sleep edge");
        reset_macro();
        wake();
        enable = 1'b0;
        idle();
        enable = 1'b1;
        idle();
        expect_mode(1'b1, 1'b1, 1'b0, "sleep taken at the second edge");
        idle();
        expect_mode(1'b0, 1'b1, 1'b0, "next wake edge 0");
        idle();
        expect_mode(1'b0, 1'b0, 1'b1, "next wake edge 1");
        ask(16'h7e57);
        idle();
        expect_answer(1'b1, 4'd14, "search after the short sleep");
        expect_clash(1'b0, "short sleep");

        $display("seq_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
