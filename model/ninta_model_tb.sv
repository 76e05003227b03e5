// Ninta model single-bit-flip sweep
`timescale 1ns/1ps

module ninta_model_tb;

    localparam int ENTRIES = 16;
    localparam int BITS = 16;
    localparam realtime EVAL_NS = 10.0;
    localparam realtime IDLE_NS = 10.0;
    localparam realtime SLEEP_NS = 50.0;

    logic        pg = 1'b0;
    logic [15:0] sl_key = '0;
    logic        eval = 1'b0;
    logic        wl_en = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] data = '0;
    logic [15:0] match;

    ninta_model array (.*);

    logic [15:0] words [ENTRIES];
    realtime evaluate_at;
    realtime fell_at [ENTRIES];
    real slowest_ns = 0.0;
    int searches = 0;
    int errors = 0;
    int checks = 0;

    // Note each output's fall
    for (genvar row = 0; row < ENTRIES; row++) begin : outputs
        always @(negedge match[row])
            if (eval === 1'b1)
                fell_at[row] = $realtime;
    end

    // Pick 16 distinct words, with all zeros and all ones among them
    function automatic void choose_words();
        logic [15:0] state;
        state = 16'hACE1;
        words[0] = 16'h0000;
        words[1] = 16'hFFFF;
        for (int entry = 2; entry < ENTRIES; entry++) begin
            bit fresh;
            do begin
                state = {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
                fresh = 1'b1;
                for (int other = 0; other < entry; other++)
                    if (words[other] == state)
                        fresh = 1'b0;
            end while (!fresh);
            words[entry] = state;
        end
    endfunction

    task automatic write_entry(input int entry);
        addr = entry[3:0];
        data = words[entry];
        #2 wl_en = 1'b1;
        #5 wl_en = 1'b0;
        #3;
    endtask

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0t ns: %s", $realtime, what);
        end
    endtask

    // Search one key and compare every output with the reference
    task automatic search(input logic [15:0] key);
        logic [15:0] expected;
        real last_ns;
        for (int row = 0; row < ENTRIES; row++)
            expected[row] = words[row] == key;

        sl_key = key;
        #(IDLE_NS / 2);
        check(match === '1, $sformatf("outputs %h high before evaluating key %h", match, key));
        for (int row = 0; row < ENTRIES; row++)
            fell_at[row] = -1.0;
        eval = 1'b1;
        evaluate_at = $realtime;
        #(EVAL_NS - 0.01);
        check(match === expected,
              $sformatf("key %h gave outputs %h, expected %h", key, match, expected));

        // Time the slowest output that fell
        last_ns = 0.0;
        for (int row = 0; row < ENTRIES; row++)
            if (fell_at[row] >= 0.0 && fell_at[row] - evaluate_at > last_ns)
                last_ns = fell_at[row] - evaluate_at;
        if (last_ns > slowest_ns)
            slowest_ns = last_ns;

        #0.01 eval = 1'b0;
        searches++;
        #(IDLE_NS / 2);
    endtask

    initial begin
        choose_words();
        #1;
        if (array.overrides == 0)
            $display("ninta_model_tb: no parameter given, running on the defaults");
        else
            $display("ninta_model_tb: %0d parameters given", array.overrides);

        // Check that nothing is written while asleep
        #4 addr = 4'd0;
        data = 16'h1234;
        wl_en = 1'b1;
        #5 wl_en = 1'b0;
        check(array.contents[0] === 'x, "entry 0 unwritten while asleep");

        // Wake and write every entry
        #5 pg = 1'b1;
        #5;
        for (int entry = 0; entry < ENTRIES; entry++)
            write_entry(entry);
        $display("ninta_model_tb: %0d entries written", ENTRIES);

        // Search each entry exactly and with each bit flipped, sleeping once half way
        for (int entry = 0; entry < ENTRIES; entry++) begin
            if (entry == ENTRIES / 2) begin
                pg = 1'b0;
                #1 check($isunknown(match), "outputs unknown while asleep");
                #(SLEEP_NS) pg = 1'b1;
                #5;
                $display("ninta_model_tb: slept %0.1f ns with the contents kept", SLEEP_NS);
            end
            search(words[entry]);
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                search(words[entry] ^ (16'h1 << bit_index));
        end

        $display("ninta_model_tb: sleep current %0.4f nA", array.sleep_na);
        $display("ninta_model_tb: mean energy %0.5f pJ over %0d searches",
                 array.energy_total_pj / array.searches, array.searches);
        $display("ninta_model_tb: %0d searches, %0d checks, %0d errors, slowest %0.5f ns",
                 searches, checks, errors, slowest_ns);
        $finish;
    end

endmodule
