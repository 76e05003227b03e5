// Ninta sequencer and host for d_cosim
`timescale 1ns/1ps

module ninta_drive (
    input  wire        clk,
    input  wire        pg,
    input  wire [15:0] match,
    input  wire        pin_hit,
    input  wire [3:0]  pin_index,
    input  wire        pin_ready,
    input  wire        pin_clash,
    output wire [15:0] sl_key,
    output wire        eval,
    output wire        wl_en,
    output wire [3:0]  addr,
    output wire [15:0] data,
    output wire        hit,
    output wire [3:0]  index,
    output wire        ready,
    output wire        clash
);

    logic        rst_n = 1'b0;
    logic        search = 1'b0;
    logic [15:0] key = 16'd0;
    logic        write = 1'b0;
    logic [3:0]  waddr = 4'd0;
    logic [15:0] wdata = 16'd0;

    ninta_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .pg     (pg),
        .search (search),
        .key    (key),
        .write  (write),
        .waddr  (waddr),
        .wdata  (wdata),
        .match  (match),
        .hit    (hit),
        .index  (index),
        .ready  (ready),
        .clash  (clash),
        .sl_key (sl_key),
        .eval   (eval),
        .wl_en  (wl_en),
        .addr   (addr),
        .data   (data)
    );

    // One pattern line, packed as rst_n, search, key, write, waddr, wdata
    logic [38:0] steps [$];
    string       pattern_path;
    string       log_path;
    int          log_file;

    // Keep the field list at module level. A string queue local to an
    // automatic task crashes vvp in Icarus 13.
    string       words [$];

    // Match tab, newline and carriage return by code, because Icarus reads
    // "\r" as a plain r
    function automatic logic is_space(input logic [7:0] character);
        return character == " " || character == 8'd9 || character == 8'd10
            || character == 8'd13;
    endfunction

    function automatic logic is_hex(input logic [7:0] character);
        return (character >= "0" && character <= "9")
            || (character >= "a" && character <= "f")
            || (character >= "A" && character <= "F");
    endfunction

    // Check one field and return its value
    function automatic logic [15:0] field(input string text, input int digits,
                                          input logic flag, input int line_number,
                                          input string name);
        logic [31:0] value;
        if (text.len() == 0 || text.len() > digits)
            $fatal(1, "ninta_drive: %s line %0d: bad %s field '%s'",
                   pattern_path, line_number, name, text);
        for (int position = 0; position < text.len(); position++)
            if (!is_hex(text[position]))
                $fatal(1, "ninta_drive: %s line %0d: bad %s field '%s'",
                       pattern_path, line_number, name, text);
        if (flag && text != "0" && text != "1")
            $fatal(1, "ninta_drive: %s line %0d: %s must be 0 or 1, not '%s'",
                   pattern_path, line_number, name, text);
        value = text.atohex();
        return value[15:0];
    endfunction

    // Parse one pattern line
    task automatic parse_line(input string line, input int line_number);
        int start;
        int cut;

        // Drop comment
        cut = line.len();
        for (int position = line.len() - 1; position >= 0; position--)
            if (line[position] == "#")
                cut = position;

        // Split fields
        words.delete();
        start = -1;
        for (int position = 0; position <= cut; position++)
            if (position == cut || is_space(line[position])) begin
                if (start >= 0)
                    words.push_back(line.substr(start, position - 1));
                start = -1;
            end else if (start < 0) begin
                start = position;
            end

        // Check and store a line that is not blank
        if (words.size() != 0 && words.size() != 6)
            $fatal(1, "ninta_drive: %s line %0d: %0d fields, expected 6 (RST_N SEARCH KEY WRITE ADDR DATA)",
                   pattern_path, line_number, words.size());
        if (words.size() == 6)
            steps.push_back({field(words[0], 1, 1'b1, line_number, "RST_N") != 0,
                             field(words[1], 1, 1'b1, line_number, "SEARCH") != 0,
                             field(words[2], 4, 1'b0, line_number, "KEY"),
                             field(words[3], 1, 1'b1, line_number, "WRITE") != 0,
                             4'(field(words[4], 1, 1'b0, line_number, "ADDR")),
                             field(words[5], 4, 1'b0, line_number, "DATA")});
    endtask

    // Read the pattern
    // Every line is checked before the first edge, so a bad file stops the
    // run at time 0 instead of partway through a transient. $fgets fills a
    // vector because Icarus 12 rejects a string there, and a line longer than
    // the vector arrives in pieces that are joined before parsing.
    task automatic read_pattern();
        logic [8*256-1:0] buffer;
        string            line;
        int               file;
        int               line_number;

        if (!$value$plusargs("pattern:%s", pattern_path))
            $fatal(1, "ninta_drive: no pattern given, pass +pattern:PATH in sim_args");
        file = $fopen(pattern_path, "r");
        if (file == 0)
            $fatal(1, "ninta_drive: cannot read pattern %s", pattern_path);

        line = "";
        line_number = 0;
        while ($fgets(buffer, file)) begin
            line = {line, string'(buffer)};
            if (line[line.len() - 1] == 8'd10) begin
                line_number++;
                parse_line(line, line_number);
                line = "";
            end
        end
        if (line.len() != 0) begin
            line_number++;
            parse_line(line, line_number);
        end
        $fclose(file);

        if (steps.size() == 0)
            $fatal(1, "ninta_drive: pattern %s has no lines", pattern_path);
        $display("ninta_drive: %0d pattern lines from %s", steps.size(), pattern_path);
    endtask

    task automatic apply(input logic [38:0] step);
        {rst_n, search, key, write, waddr, wdata} = step;
    endtask

    // Wait for clean edges
    // d_cosim forces every input to 0 when the run starts, and a change from
    // x to 0 counts as a negedge, so each wait also checks the new level.
    task automatic wait_rise();
        @(posedge clk);
        while (clk !== 1'b1)
            @(posedge clk);
    endtask

    task automatic wait_fall();
        @(negedge clk);
        while (clk !== 1'b0)
            @(negedge clk);
    endtask

    initial begin
        read_pattern();
        if (!$value$plusargs("log:%s", log_path))
            log_path = "answers.txt";
        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "ninta_drive: cannot write log %s", log_path);
        $fdisplay(log_file, "# edge time_ns ready hit index clash");
        $fflush(log_file);

        // Apply line 0 once every process waits, so a reset on it is seen
        #0;
        apply(steps[0]);

        // Capture the answer pins at each edge and apply the next line
        // The pins are analog nodes read back through bridges, and nothing driven
        // from this edge reaches them before the bridge delays, so the values
        // seen here are those just before the edge.
        for (int edge_number = 0; edge_number < steps.size() + 2; edge_number++) begin
            wait_rise();
            $fdisplay(log_file, "%0d %0.4f %0d %0d %0d %0d", edge_number, $realtime,
                      pin_ready, pin_hit, pin_index, pin_clash);
            $fflush(log_file);
            wait_fall();
            if (edge_number + 1 < steps.size()) begin
                apply(steps[edge_number + 1]);
            end else begin
                search = 1'b0;
                write  = 1'b0;
            end
        end
        $fclose(log_file);
        $display("ninta_drive: %0d edges logged to %s", steps.size() + 2, log_path);
    end

endmodule
