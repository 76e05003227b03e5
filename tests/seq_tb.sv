// Sequencer directed testbench
`timescale 1ns/1ps

module seq_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        rst_n = 1'b1;
    logic        pg = 1'b1;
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

    logic [15:0] stored [16];
    logic        write_open = 1'b0;
    logic [3:0]  write_addr;
    logic [15:0] write_data;
    logic        checking_known = 1'b0;
    realtime     last_rise = 0;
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

    always @(posedge clk) begin
        edges++;
        last_rise = $realtime;
    end

    // Check one condition
    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL edge %0d at %0t ps: %s", edges, $time, what);
        end
    endtask

    // Model match lines
    // Sense outputs float while the gated rails are down and rest high outside
    // evaluation. The 0.3 ns delay stands in for the sense hold after eval falls.
    function automatic logic [15:0] compare(input logic [15:0] word);
        for (int row = 0; row < 16; row++)
            compare[row] = (stored[row] == word);
    endfunction

    always @(eval or pg or sl_key)
        match <= #0.3 !pg ? 16'hxxxx : (eval ? compare(sl_key) : 16'hffff);

    // Model writes
    always @(posedge wl_en) begin
        write_open = 1'b1;
        write_addr = addr;
        write_data = data;
        stored[addr] = data;
    end

    // Check addr and data hold as wl_en closes
    // A write cut short by pg or rst_n leaves its entry undefined, so it is not checked.
    always @(negedge wl_en) if (write_open) begin
        write_open = 1'b0;
        if (pg && rst_n) begin
            #0.1;
            check(addr === write_addr && data === write_data,
                  $sformatf("addr and data held as wl_en closes (%h %h, was %h %h)",
                            addr, data, write_addr, write_data));
        end
    end

    // Check windows and ready against clock
    always @(posedge eval or posedge wl_en)
        check(clk === 1'b0, "eval and wl_en rise only while clk is low");

    always @(posedge clk) begin
        #0.05;
        check(eval === 1'b0 && wl_en === 1'b0, "eval and wl_en low while clk is high");
    end

    always @(posedge ready)
        check(clk === 1'b1 && $realtime - last_rise < 1.0,
              "ready rises only just after a rising edge");

    // Check outputs known
    // Reduce with XOR rather than $isunknown, which returns 1 for some known
    // concatenations in this Icarus version.
    function automatic logic known(input logic [127:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic logic outputs_known();
        return known({hit, index, ready, clash, sl_key, eval, wl_en, addr, data});
    endfunction

    always @(negedge clk) if (checking_known)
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

    // Compare outputs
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

    task automatic expect_ready(input logic want, input string where);
        check(ready === want, $sformatf("%s: ready %b, expected %b", where, ready, want));
    endtask

    task automatic expect_clash(input logic want, input string where);
        check(clash === want, $sformatf("%s: clash %b, expected %b", where, clash, want));
    endtask

    task automatic expect_cleared(input string where);
        check(hit === 1'b0 && index === 4'd0 && ready === 1'b0 && clash === 1'b0
              && eval === 1'b0 && wl_en === 1'b0 && sl_key === 16'd0
              && addr === 4'd0 && data === 16'd0,
              $sformatf("%s: hit %b index %0d ready %b clash %b eval %b wl_en %b, all low expected",
                        where, hit, index, ready, clash, eval, wl_en));
    endtask

    // Power down in the low phase and stay down for two edges
    task automatic power_down();
        pg = 1'b0;
        #0.1;
        expect_cleared("pg low");
        idle();
        idle();
        expect_cleared("asleep");
    endtask

    // Wake with pg rising at an offset from an edge
    // From the low phase after edge B, pg rises at edge B+2 plus the offset, so the
    // edge that captures it (F) is B+2 for a negative offset and B+3 for a positive
    // one. A search is presented at every edge from B+1 to F+2, each with its own key.
    task automatic wake_at(input realtime offset);
        realtime rise_time;
        int      base;
        int      capture;
        int      edge_number;
        int      entry;

        base = edges;
        capture = base + (offset < 0 ? 2 : 3);
        rise_time = last_rise + 40 + offset;
        fork
            begin
                #(rise_time - $realtime);
                pg = 1'b1;
            end
        join_none

        for (edge_number = base + 1; edge_number <= capture + 2; edge_number++) begin
            entry = edge_number % 16;
            ask(stored[entry]);
            check(edges == edge_number, "edge count follows the wake-up steps");
            if (edge_number < capture) begin
                expect_ready(1'b0, $sformatf("pg %0.2f ns from an edge, before F", offset));
                expect_windows(1'b0, 1'b0, "search before F");
            end else if (edge_number == capture) begin
                expect_ready(1'b1, $sformatf("pg %0.2f ns from an edge, at F", offset));
                expect_windows(1'b0, 1'b0, "search sampled at F");
                expect_clash(1'b0, "search sampled at F");
            end else if (edge_number == capture + 1) begin
                expect_windows(1'b1, 1'b0, "first search at F+1");
                expect_answer(1'b0, 4'd0, "no answer before F+2");
            end else begin
                expect_answer(1'b1, lowest_entry(stored[(capture + 1) % 16]),
                              $sformatf("pg %0.2f ns from an edge, first answer at F+2", offset));
                expect_clash(1'b0, "wake-up");
            end
        end
    endtask

    function automatic logic [3:0] lowest_entry(input logic [15:0] word);
        lowest_entry = 4'd0;
        for (int row = 15; row >= 0; row--)
            if (stored[row] == word)
                lowest_entry = 4'(row);
    endfunction

    function automatic logic [15:0] pattern_word(input int entry);
        return 16'h5a00 ^ (16'(entry) * 16'h1111);
    endfunction

    realtime offsets [7] = '{-19.0, -10.5, -5.0, -0.05, 0.05, 5.0, 15.0};

    initial begin
        for (int row = 0; row < 16; row++)
            stored[row] = {4'(row), 12'h3c5};

        $display("seq_tb: reset");
        #1;
        rst_n = 1'b0;
        #1;
        expect_cleared("asynchronous reset");
        check(outputs_known(), "no unknown output in reset");
        checking_known = 1'b1;
        pg = 1'b1;
        ask(stored[1]);
        store(4'd2, 16'hdead);
        expect_cleared("reset held with requests and pg high");
        check(stored[2] === {4'd2, 12'h3c5}, "no write in reset");
        rst_n = 1'b1;
        idle();
        expect_ready(1'b1, "ready at the edge that sees rst_n high");
        expect_clash(1'b0, "after reset");
        ask(stored[6]);
        expect_windows(1'b1, 1'b0, "search after reset");
        idle();
        expect_answer(1'b1, 4'd6, "search after reset");

        $display("seq_tb: wake-up at several pg phases");
        foreach (offsets[position]) begin
            power_down();
            wake_at(offsets[position]);
        end

        $display("seq_tb: write followed by a request at the next edge");
        store(4'd0, 16'h0000);
        expect_ready(1'b0, "write accepted");
        expect_windows(1'b0, 1'b1, "write accepted");
        check(addr === 4'd0 && data === 16'h0000, "first write registered");
        store(4'd1, 16'hffff);
        expect_ready(1'b1, "ready back after the pause");
        expect_windows(1'b0, 1'b0, "write rejected");
        expect_clash(1'b1, "write rejected");
        check(addr === 4'd0 && data === 16'h0000, "rejected write leaves addr and data");
        check(stored[1] === {4'd1, 12'h3c5}, "rejected write leaves entry 1");
        store(4'd1, 16'hffff);
        expect_windows(1'b0, 1'b1, "write at n+2 accepted");
        check(addr === 4'd1 && data === 16'hffff, "second write registered");
        ask(16'hffff);
        expect_windows(1'b0, 1'b0, "search rejected after a write");
        expect_clash(1'b1, "clash stays set");
        ask(16'hffff);
        expect_windows(1'b1, 1'b0, "search at n+2 accepted");
        idle();
        expect_answer(1'b1, 4'd1, "search for the second write");
        check(stored[0] === 16'h0000 && stored[1] === 16'hffff, "entries 0 and 1 written");

        $display("seq_tb: clash cleared by reset");
        rst_n = 1'b0;
        #0.1;
        expect_cleared("rst_n low");
        idle();
        rst_n = 1'b1;
        idle();
        expect_ready(1'b1, "ready after reset");
        expect_clash(1'b0, "clash cleared by reset");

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
        expect_ready(1'b0, "collision");
        expect_windows(1'b0, 1'b1, "collision");
        expect_clash(1'b1, "collision");
        check(addr === 4'd7 && data === 16'h1234, "collision performs the write");
        idle();
        expect_answer(1'b0, 4'd0, "collision answered as a miss");
        expect_ready(1'b1, "after collision");
        check(stored[7] === 16'h1234, "collision wrote entry 7");
        ask(16'h1234);
        idle();
        expect_answer(1'b1, 4'd7, "search for the collision write");

        $display("seq_tb: every entry and lowest-index priority");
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
        store(4'd11, 16'ha5a5);
        idle();
        store(4'd4, 16'ha5a5);
        idle();
        ask(16'ha5a5);
        idle();
        expect_answer(1'b1, 4'd4, "entries 4 and 11 both match");
        store(4'd0, 16'ha5a5);
        idle();
        ask(16'ha5a5);
        idle();
        expect_answer(1'b1, 4'd0, "entries 0, 4 and 11 all match");
        expect_clash(1'b1, "priority");

        $display("seq_tb: pg falls during a search");
        ask(pattern_word(15));
        check(eval === 1'b1 && clash === 1'b1, "search window open with clash set");
        #4;
        pg = 1'b0;
        #0.1;
        expect_cleared("pg low during evaluation");
        @(posedge clk);
        #1;
        expect_cleared("edge after pg fell in a search");
        @(negedge clk);
        #1;
        wake_at(-5.0);

        $display("seq_tb: pg falls during a write");
        store(4'd14, 16'h7e57);
        check(wl_en === 1'b1, "write window open");
        ask(16'h0001);
        check(clash === 1'b1, "clash set by a search after the write");
        store(4'd13, 16'h1313);
        check(wl_en === 1'b1 && hit === 1'b1 && clash === 1'b1,
              "second write window open with hit and clash set");
        #2;
        pg = 1'b0;
        #0.1;
        expect_cleared("pg low during a write");
        idle();
        expect_cleared("edge after pg fell in a write");
        wake_at(5.0);

        $display("seq_tb: rst_n falls during a search");
        ask(pattern_word(3));
        rst_n = 1'b0;
        #0.1;
        expect_cleared("rst_n low during evaluation");
        idle();
        rst_n = 1'b1;
        idle();
        ask(pattern_word(3));
        idle();
        expect_answer(1'b1, 4'd3, "search after rst_n");

        $display("seq_tb: clock stopped low while pg is low");
        pg = 1'b0;
        idle();
        clock_on = 1'b0;
        repeat (25) begin
            #20;
            check(clk === 1'b0, "clock stopped low");
            check(!known(match), "match floats while pg is low");
            check(outputs_known(), "no unknown output with the clock stopped");
            expect_cleared("clock stopped");
        end
        clock_on = 1'b1;
        idle();
        idle();
        expect_cleared("clock restarted with pg low");
        wake_at(-0.05);

        $display("seq_tb: clock stopped low before pg rises");
        power_down();
        clock_on = 1'b0;
        #50;
        pg = 1'b1;
        #50;
        expect_cleared("pg high with the clock stopped");
        clock_on = 1'b1;
        @(posedge clk);
        #0.1;
        expect_ready(1'b1, "first edge after the restart captures pg");
        @(negedge clk);
        #1;
        ask(pattern_word(5));
        idle();
        expect_answer(1'b1, 4'd5, "search after the restart");
        expect_clash(1'b0, "restart");

        $display("seq_tb: request while pg is low");
        pg = 1'b0;
        ask(pattern_word(8));
        expect_windows(1'b0, 1'b0, "search while pg is low");
        store(4'd8, 16'h0bad);
        expect_windows(1'b0, 1'b0, "write while pg is low");
        expect_cleared("requests while pg is low");
        check(stored[8] === pattern_word(8), "write while pg is low leaves entry 8");

        $display("seq_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
