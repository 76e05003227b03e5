// Ninta array model
`timescale 1ns/1ps

module ninta_model #(
    // Defaults are the tt parameters that the model bench derives from the extracted row

    // Search path
    parameter real T_EVAL_NS     = 0.0643593,
    parameter real T_SL_NS       = 0.151304,
    parameter real C_ML_FF       = 23.6206,
    parameter real V_TRIP        = 0.556556,
    parameter real V_KICK        = 0.0682372,
    parameter real I_BRANCH_UA   = 26.7541,
    parameter real I_KEEPER_UA   = 4.31798,
    parameter real T_SENSE_NS    = 0.658306,
    parameter real T_RESTORE_NS  = 1.75098,

    // Charge per search in fC, drawn at VDD
    parameter real VDD           = 1.2,
    parameter real Q_SL_FC       = 59.5704,
    parameter real Q_ROW_FC      = 25.4776,
    parameter real Q_ML_FC       = 59.1598,

    // Sleep current in nA
    parameter real I_CELL_NA     = 0.0272507,
    parameter real I_VDDV_HEADER_NA = 0.0253781,
    parameter real I_CLAMPS_NA   = 0.0112757,
    parameter real I_VDDL_HEADER_NA = 0.0253781,
    parameter real I_POWER_NA    = 1.1853
) (
    input  logic        pg,
    input  logic [15:0] sl_key,
    input  logic        eval,
    input  logic        wl_en,
    input  logic [3:0]  addr,
    input  logic [15:0] data,
    output logic [15:0] match
);

    localparam int ENTRIES = 16;
    localparam int BITS = 16;
    localparam int VDDV_HEADERS = 24;
    localparam int VDDL_HEADERS = 15;

    logic [BITS-1:0] contents [ENTRIES];
    logic [ENTRIES-1:0] evaluated = '1;

    // Working values, each overridden by a plusarg of its own name (+I_BRANCH_UA=31.2)
    real t_eval_ns = T_EVAL_NS;
    real t_sl_ns = T_SL_NS;
    real c_ml_ff = C_ML_FF;
    real v_trip = V_TRIP;
    real v_kick = V_KICK;
    real i_branch_ua = I_BRANCH_UA;
    real i_keeper_ua = I_KEEPER_UA;
    real t_sense_ns = T_SENSE_NS;
    real t_restore_ns = T_RESTORE_NS;
    real vdd = VDD;
    real q_sl_fc = Q_SL_FC;
    real q_row_fc = Q_ROW_FC;
    real q_ml_fc = Q_ML_FC;
    real i_cell_na = I_CELL_NA;
    real i_vddv_header_na = I_VDDV_HEADER_NA;
    real i_clamps_na = I_CLAMPS_NA;
    real i_vddl_header_na = I_VDDL_HEADER_NA;
    real i_power_na = I_POWER_NA;

    // Bookkeeping read by testbenches
    real sleep_na;
    real energy_pj = 0.0;
    real energy_total_pj = 0.0;
    int  searches = 0;
    int  overrides = 0;

    function automatic real take(input string name, input real value);
        real given;
        take = value;
        if ($value$plusargs({name, "=%f"}, given)) begin
            take = given;
            overrides++;
        end
    endfunction

    initial begin
        for (int row = 0; row < ENTRIES; row++)
            contents[row] = 'x;

        t_eval_ns = take("T_EVAL_NS", t_eval_ns);
        t_sl_ns = take("T_SL_NS", t_sl_ns);
        c_ml_ff = take("C_ML_FF", c_ml_ff);
        v_trip = take("V_TRIP", v_trip);
        v_kick = take("V_KICK", v_kick);
        i_branch_ua = take("I_BRANCH_UA", i_branch_ua);
        i_keeper_ua = take("I_KEEPER_UA", i_keeper_ua);
        t_sense_ns = take("T_SENSE_NS", t_sense_ns);
        t_restore_ns = take("T_RESTORE_NS", t_restore_ns);
        vdd = take("VDD", vdd);
        q_sl_fc = take("Q_SL_FC", q_sl_fc);
        q_row_fc = take("Q_ROW_FC", q_row_fc);
        q_ml_fc = take("Q_ML_FC", q_ml_fc);
        i_cell_na = take("I_CELL_NA", i_cell_na);
        i_vddv_header_na = take("I_VDDV_HEADER_NA", i_vddv_header_na);
        i_clamps_na = take("I_CLAMPS_NA", i_clamps_na);
        i_vddl_header_na = take("I_VDDL_HEADER_NA", i_vddl_header_na);
        i_power_na = take("I_POWER_NA", i_power_na);

        // Sum the sleep current by block
        sleep_na = ENTRIES * BITS * i_cell_na + VDDV_HEADERS * i_vddv_header_na + i_clamps_na
                   + VDDL_HEADERS * i_vddl_header_na + i_power_na;
    end

    // Match-line rise to the sense trip for n mismatched bits, or a negative value when
    // the keeper wins. The line starts below VSS by the search lines' coupling (v_kick).
    function automatic real rise_ns(input int mismatches);
        real net_ua;
        net_ua = mismatches * i_branch_ua - i_keeper_ua;
        rise_ns = net_ua > 0.0 ? c_ml_ff * (v_trip + v_kick) / net_ua : -1.0;
    endfunction

    function automatic real search_ns(input int mismatches);
        real rise;
        rise = rise_ns(mismatches);
        search_ns = rise < 0.0 ? -1.0 : t_eval_ns + t_sl_ns + rise + t_sense_ns;
    endfunction

    // Write while the wordline is open
    always @(wl_en or pg or addr or data)
        if (pg === 1'b1 && wl_en !== 1'b0)
            contents[addr] = wl_en === 1'b1 ? data : 'x;

    // Evaluate each row after its own delay
    // A row whose delay outlasts the evaluate window never falls in that search.
    for (genvar row = 0; row < ENTRIES; row++) begin : rows
        always @(posedge eval) begin
            logic [BITS-1:0] differ;
            real delay;
            differ = contents[row] ^ sl_key;
            if ($isunknown(differ))
                evaluated[row] = 1'bx;
            else if (differ != '0) begin
                delay = search_ns($countones(differ));
                if (delay >= 0.0) begin
                    fork
                        #(delay) evaluated[row] = 1'b0;
                        @(negedge eval);
                    join_any
                    disable fork;
                end
            end
        end
    end

    function automatic int rising_rows(input logic [BITS-1:0] key);
        logic [BITS-1:0] differ;
        rising_rows = 0;
        for (int row = 0; row < ENTRIES; row++) begin
            differ = contents[row] ^ key;
            if (!$isunknown(differ) && differ != '0 && rise_ns($countones(differ)) >= 0.0)
                rising_rows = rising_rows + 1;
        end
    endfunction

    // Count the charge of each search: every search line that falls is restored, and
    // every row whose match line rises draws its line, branch and sense charge
    always @(posedge eval)
        if (pg === 1'b1) begin
            energy_pj = 1e-3 * vdd * (BITS * q_sl_fc + ENTRIES * q_row_fc
                                      + rising_rows(sl_key) * q_ml_fc);
            energy_total_pj += energy_pj;
            searches++;
        end

    // Restore every match output after evaluation
    always @(negedge eval) begin
        #(t_restore_ns);
        if (eval === 1'b0)
            evaluated = '1;
    end

    assign match = pg === 1'b1 ? evaluated : 'x;

endmodule
