// Ninta logic testbench
`timescale 1ns/1ps

module ninta_logic_tb;

    localparam realtime PERIOD = 20;
    localparam realtime PG_FALL = 0.5;
    localparam realtime SETTLE = 0.05;
    localparam realtime FIRST_ANSWER_LIMIT = 80;
    localparam int HALF_PERIOD_LIMIT = 40000;
    localparam int READY_WAIT_LIMIT = 8;

    // Host pins
    logic        ticker = 1'b0;
    logic        clock_running = 1'b1;
    logic        stopped_level = 1'b0;
    logic        enable = 1'b0;
    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic [15:0] key = 16'd0;
    logic        write = 1'b0;
    logic [3:0]  waddr = 4'd0;
    logic [15:0] wdata = 16'd0;
    wire         clk = clock_running ? ticker : stopped_level;

    // Sequencer and array
    logic        pg = 1'b0;
    logic        hit;
    logic [3:0]  index;
    logic        ready;
    logic        clash;
    logic [15:0] sl_key;
    logic        eval;
    logic        wl_en;
    logic [3:0]  addr;
    logic [15:0] data;
    logic [15:0] match;

    ninta_seq sequencer (.*);

    ninta_model array (.*);

    // Power block stand-in
    // Pg follows enable after the wake delay and falls soon after it. Every enable
    // change bumps a count, so a delayed change that has been overtaken is dropped.
    real wake_ns = 6.2;
    int  enable_changes = 0;

    task automatic follow_enable(input int change, input logic level);
        #(level ? wake_ns : PG_FALL);
        if (change == enable_changes)
            pg = level;
    endtask

    always @(enable) begin
        enable_changes++;
        fork
            follow_enable(enable_changes, enable);
        join_none
    end

    wire       hit_pin   = pg & hit;
    wire [3:0] index_pin = {4{pg}} & index;
    wire       ready_pin = pg & ready;
    wire       clash_pin = pg & clash;

    // Run clock
    int half_periods = 0;

    initial forever begin
        #(PERIOD / 2);
        ticker = ~ticker;
        half_periods++;
        if (half_periods > HALF_PERIOD_LIMIT)
            $fatal(1, "ninta_logic_tb: watchdog after %0d half periods", half_periods);
    end

    // Reference contents
    logic [15:0] contents [16];
    logic        written [16];

    function automatic logic [4:0] lookup(input logic [15:0] word);
        lookup = 5'd0;
        for (int row = 15; row >= 0; row--)
            if (contents[row] === word)
                lookup = {1'b1, 4'(row)};
    endfunction

    function automatic logic all_written();
        all_written = 1'b1;
        for (int row = 0; row < 16; row++)
            if (!written[row])
                all_written = 1'b0;
    endfunction

    // Report checks
    int edges = 0;
    int checks = 0;
    int failures = 0;
    string phase_name = "power-up";

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s, edge %0d at %0.3f ns: %s", phase_name, edges, $realtime, what);
        end
    endtask

    // Reference cycle state
    logic    awake_ref = 1'b0;
    logic    pause_ref = 1'b0;
    logic    clash_ref = 1'b0;
    logic    hit_ref = 1'b0;
    logic [3:0] index_ref = 4'd0;
    logic    answer_due = 1'b0;
    logic    due_hit;
    logic [3:0] due_index;
    int      searches_taken = 0;
    int      writes_taken = 0;
    int      last_answer_edge = 0;
    int      last_write_edge = 0;
    logic    first_answer_pending = 1'b0;
    realtime enable_rise = 0;

    // Clear state with pg or rst_n
    always @(negedge pg or negedge rst_n) begin
        awake_ref  = 1'b0;
        pause_ref  = 1'b0;
        clash_ref  = 1'b0;
        hit_ref    = 1'b0;
        index_ref  = 4'd0;
        answer_due = 1'b0;
    end

    // Check pins and step the reference at every rising edge
    // The pins are read in the active region of the edge, before the sequencer's
    // registers update, so each check sees what a host register would capture.
    always @(posedge clk) begin
        logic ready_now;
        logic [4:0] found;

        edges++;
        ready_now = awake_ref & ~pause_ref;
        check(ready_pin === ready_now,
              $sformatf("ready %b, expected %b", ready_pin, ready_now));
        check(clash_pin === clash_ref,
              $sformatf("clash %b, expected %b", clash_pin, clash_ref));
        check(hit_pin === hit_ref && index_pin === index_ref,
              $sformatf("hit %b index %0d, expected %b %0d",
                        hit_pin, index_pin, hit_ref, index_ref));

        // Register the answer due at this edge
        if (answer_due) begin
            hit_ref = due_hit;
            index_ref = due_index;
            answer_due = 1'b0;
            last_answer_edge = edges;
            if (first_answer_pending) begin
                first_answer_pending = 1'b0;
                check($realtime - enable_rise <= FIRST_ANSWER_LIMIT,
                      $sformatf("first answer registered %0.2f ns after enable",
                                $realtime - enable_rise));
            end
        end

        // Decode the request sampled at this edge
        if (ready_now && write) begin
            contents[waddr] = wdata;
            written[waddr] = 1'b1;
            writes_taken++;
            last_write_edge = edges;
            if (search) begin
                answer_due = 1'b1;
                due_hit = 1'b0;
                due_index = 4'd0;
                clash_ref = 1'b1;
            end
        end else if (ready_now && search) begin
            check(all_written(), "search only after every entry is written");
            found = lookup(key);
            answer_due = 1'b1;
            due_hit = found[4];
            due_index = found[3:0];
            searches_taken++;
        end else if (awake_ref && (search || write)) begin
            clash_ref = 1'b1;
        end
        pause_ref = ready_now & write;
        awake_ref = pg & rst_n;
    end

    // Host requests
    // Inputs change 2 ns after an edge and are held for one cycle.
    task automatic next_edge();
        @(posedge clk);
        #2;
    endtask

    task automatic present(input logic do_search, input logic [15:0] search_key,
                           input logic do_write, input logic [3:0] entry,
                           input logic [15:0] word);
        search = do_search;
        key    = search_key;
        write  = do_write;
        waddr  = entry;
        wdata  = word;
        next_edge();
        search = 1'b0;
        write  = 1'b0;
    endtask

    task automatic wait_ready();
        int waited;
        waited = 0;
        while (ready_pin !== 1'b1 && waited < READY_WAIT_LIMIT) begin
            next_edge();
            waited++;
        end
        check(ready_pin === 1'b1, $sformatf("ready high within %0d cycles", READY_WAIT_LIMIT));
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) next_edge();
    endtask

    task automatic ask(input logic [15:0] word);
        wait_ready();
        present(1'b1, word, 1'b0, 4'd0, 16'd0);
    endtask

    task automatic store(input logic [3:0] entry, input logic [15:0] word);
        wait_ready();
        present(1'b0, 16'd0, 1'b1, entry, word);
    endtask

    // Sleep and wake
    // Enable falls only after the edge that takes the last answer and after the
    // edge that closes the last write window.
    task automatic sleep(input realtime after_edge);
        do begin
            @(posedge clk);
            #(SETTLE);
        end while (answer_due || edges < last_answer_edge + 1 || edges < last_write_edge + 1);
        #(after_edge - SETTLE);
        enable = 1'b0;
        #1;
        check(pg === 1'b0, "pg low within 1 ns of enable falling");
        check(hit_pin === 1'b0 && index_pin === 4'd0 && ready_pin === 1'b0 && clash_pin === 1'b0,
              "answer pins clamped within 1 ns of enable falling");
    endtask

    // Raise enable a given time before an edge, with a search held from then on
    // until it is accepted, and check that its answer is registered in time.
    task automatic wake_and_ask(input realtime before_edge, input logic [15:0] word);
        int taken;
        int waited;

        @(posedge clk);
        #(PERIOD - before_edge);
        taken = searches_taken;
        enable = 1'b1;
        enable_rise = $realtime;
        first_answer_pending = 1'b1;
        search = 1'b1;
        key = word;
        waited = 0;
        while (searches_taken == taken && waited < READY_WAIT_LIMIT) begin
            @(posedge clk);
            #(SETTLE);
            waited++;
        end
        #(2 - SETTLE);
        search = 1'b0;
        check(searches_taken > taken,
              $sformatf("search held from enable accepted within %0d edges", READY_WAIT_LIMIT));
        next_edge();
        check(!first_answer_pending, "first answer registered after the wake-up");
        next_edge();
    endtask

    task automatic wake_and_poll(input realtime before_edge);
        @(posedge clk);
        #(PERIOD - before_edge);
        enable = 1'b1;
        enable_rise = $realtime;
        wait_ready();
    endtask

    // Stop and restart the clock at a level, with no runt pulse
    task automatic stop_clock(input logic level);
        if (level)
            @(posedge ticker);
        else
            @(negedge ticker);
        stopped_level = level;
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        if (stopped_level)
            @(posedge ticker);
        else
            @(negedge ticker);
        clock_running = 1'b1;
    endtask

    // Check pins while asleep with the clock stopped
    task automatic hold_asleep(input int samples);
        repeat (samples) begin
            #(PERIOD * 0.7);
            check(pg === 1'b0 && clk === stopped_level, "asleep with the clock stopped");
            check(hit_pin === 1'b0 && index_pin === 4'd0 && ready_pin === 1'b0
                  && clash_pin === 1'b0, "answer pins clamped with the clock stopped");
        end
    endtask

    // Stimulus words
    logic [15:0] words [16] = '{
        16'h0000, 16'hffff, 16'h5a5a, 16'ha5a5, 16'h1234, 16'hedcb, 16'h0f0f, 16'hf0f0,
        16'h8421, 16'h7bde, 16'h1234, 16'hc3c3, 16'h3c3c, 16'h9669, 16'h6996, 16'h2db4};
    logic [15:0] absent [3] = '{16'hbeef, 16'h0300, 16'hfff0};
    realtime     phases [5] = '{0.1, 5.0, 10.0, 15.0, 19.9};

    task automatic ask_all();
        for (int row = 0; row < 16; row++)
            ask(contents[row]);
    endtask

    task automatic start(input string name);
        phase_name = name;
        $display("ninta_logic_tb: %s", name);
    endtask

    initial begin
        logic [15:0] kept;

        if ($value$plusargs("wake_ns=%f", wake_ns))
            $display("ninta_logic_tb: wake delay %0.2f ns", wake_ns);
        for (int row = 0; row < 16; row++)
            written[row] = 1'b0;

        // Power up asleep in reset
        start("power-up");
        idle(3);
        #3;
        rst_n = 1'b1;
        idle(2);
        wake_and_poll(10.0);

        start("16 writes with a duplicate");
        for (int row = 0; row < 16; row++)
            store(4'(row), words[row]);
        idle(2);

        start("exact searches");
        ask_all();

        start("one-bit-flip searches");
        for (int row = 0; row < 16; row++)
            ask(words[row] ^ (16'd1 << row));

        start("absent keys");
        foreach (absent[position])
            ask(absent[position]);
        idle(2);

        start("write followed at once by a write");
        store(4'd13, 16'h4e21);
        present(1'b0, 16'd0, 1'b1, 4'd14, 16'h1b7d);
        ask(16'h4e21);
        ask(16'h1b7d);
        ask(words[14]);
        idle(2);
        check(clash_pin === 1'b1, "clash set by the refused write");

        start("clash cleared by reset");
        #3;
        rst_n = 1'b0;
        idle(2);
        rst_n = 1'b1;
        wait_ready();
        check(clash_pin === 1'b0, "clash cleared by reset");
        ask(words[3]);
        idle(2);

        start("search and write in one cycle");
        wait_ready();
        present(1'b1, words[2], 1'b1, 4'd12, 16'h7711);
        idle(2);
        ask(16'h7711);
        ask(words[12]);
        idle(2);

        start("requests while ready is low");
        store(4'd11, 16'h2c2c);
        present(1'b1, 16'h2c2c, 1'b0, 4'd0, 16'd0);
        idle(2);
        store(4'd9, 16'h5005);
        present(1'b1, 16'h5005, 1'b1, 4'd8, 16'h6006);
        idle(2);
        ask(16'h2c2c);
        ask(16'h5005);
        ask(16'h6006);
        ask(words[8]);
        idle(2);
        check(clash_pin === 1'b1, "clash set before sleep");

        start("sleep just after an answer is taken");
        ask(words[5]);
        sleep(0.1);
        idle(3);

        start("contents kept and clash cleared through sleep");
        wake_and_ask(10.0, contents[7]);
        check(clash_pin === 1'b0, "clash cleared by sleep");
        ask_all();
        sleep(2.0);

        foreach (phases[position]) begin
            start($sformatf("wake-up with enable %0.1f ns before an edge", phases[position]));
            idle(2);
            kept = contents[(position * 5) % 16];
            wake_and_ask(phases[position], kept);
            ask(kept ^ 16'h0100);
            ask(contents[15 - position]);
            sleep(2.0);
        end

        start("requests while waking");
        idle(2);
        @(posedge clk);
        #(PERIOD - 3.0);
        enable = 1'b1;
        present(1'b0, 16'd0, 1'b1, 4'd6, 16'h0bad);
        present(1'b1, contents[4], 1'b0, 4'd0, 16'd0);
        wait_ready();
        check(clash_pin === 1'b0, "requests while waking leave clash low");
        ask(16'h0bad);
        ask(contents[6]);
        sleep(2.0);

        start("clock stopped low while asleep");
        stop_clock(1'b0);
        hold_asleep(20);
        start_clock();
        idle(3);
        wake_and_ask(5.0, contents[10]);
        ask_all();
        sleep(2.0);

        start("clock stopped high while asleep");
        stop_clock(1'b1);
        hold_asleep(20);
        start_clock();
        idle(3);
        wake_and_ask(15.0, contents[11]);
        ask_all();
        sleep(2.0);

        start("clock restarted with enable");
        stop_clock(1'b0);
        hold_asleep(5);
        @(negedge ticker);
        #3;
        clock_running = 1'b1;
        enable = 1'b1;
        enable_rise = $realtime;
        first_answer_pending = 1'b1;
        wait_ready();
        ask(contents[13]);
        ask(16'hbeef);
        sleep(2.0);
        idle(2);

        $display("ninta_logic_tb: wake %0.2f ns, %0d searches, %0d writes, %0d checks, %0d failures",
                 wake_ns, searches_taken, writes_taken, checks, failures);
        $finish;
    end

endmodule
