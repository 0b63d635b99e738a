// Bench of the SAR logic with a comparator that decides 20 ns after its clock.
`timescale 1ns / 1ps
`default_nettype none

module sar_logic_tb;
    localparam real DECIDE_NS = 20.0;     // comparator decision time (the specification's bound)
    localparam real MIN_GAP_NS = 0.2;     // least gap of a break-before-make pair in this bench
    localparam integer SAMPLE_CYCLES = 4; // least sampling after START is recognised
    localparam integer LATENCY_MIN = 23;  // CLK edges from START's first sampling edge to EOC
    localparam integer LATENCY_MAX = 24;
    localparam integer WATCHDOG_CYCLES = 400000;

    real period_ns = 40.0;
    reg clk = 1'b0;
    reg start = 1'b0;
    reg decision = 1'b0;
    wire [7:0] d;
    wire eoc, comp_clk, top_b, sample, sample_b, zero_t;
    wire [7:0] ref_b, zero;

    sar_logic dut (
        .CLK(clk), .START(start), .DECISION(decision), .D(d), .EOC(eoc), .COMP_CLK(comp_clk),
        .TOP_B(top_b), .SAMPLE(sample), .SAMPLE_B(sample_b), .REF_B(ref_b), .ZERO(zero),
        .ZERO_T(zero_t)
    );

    integer cycles = 0;
    integer failures = 0;
    reg checking = 1'b0;  // monitors judge only after the first conversion a START began

    task automatic fail(input string what);
        $display("BENCH FAIL at %0.3f ns: %s", $realtime, what);
        failures = failures + 1;
        $finish;
    endtask

    initial begin
        if ($value$plusargs("period_ns=%f", period_ns) == 0)
            period_ns = 40.0;
    end

    always begin
        #(period_ns / 2.0) clk = ~clk;
    end

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > WATCHDOG_CYCLES)
            fail("watchdog: the run did not end");
    end

    // INPUT AND COMPARATOR MODEL
    // The model reads the array from the controls. Until 20 ns after its clock rises its output
    // is the wrong decision, so a capture at the edge that starts the comparator gives a wrong
    // code.
    real vin = 0.0;        // input, as a fraction of VREF
    real sampled = 0.0;    // input held on the array
    integer decisions = 0; // comparator clocks since the last sampling

    function automatic real trial_level();
        real level = 0.0;
        for (int k = 0; k < 8; k++)
            if (!ref_b[k])
                level = level + (2.0 ** k) / 256.0;
        return level;
    endfunction

    function automatic bit plates_driven();
        for (int k = 0; k < 8; k++)
            if (ref_b[k] != zero[k])  // driven: VREF on (REF_B low) or VSS on (ZERO high), not both
                return 1'b0;
        return zero_t;
    endfunction

    always @(posedge top_b) begin
        sampled = vin;
        decisions = 0;
    end

    always @(posedge comp_clk) begin : compare
        reg keep;
        if (checking && !plates_driven())
            fail($sformatf("a plate is not driven when the comparator is clocked (REF_B %b ZERO %b ZERO_T %b)", ref_b, zero, zero_t));
        if (checking && !top_b)
            fail("comparator clocked while the top-plate switches are closed");
        keep = sampled > trial_level();
        decisions = decisions + 1;
        decision <= ~keep;
        decision <= #(DECIDE_NS) keep;
    end

    // SWITCH MONITORS
    // Recorders keep the time of every change; the checks run 1 ps after the change they judge,
    // so that every change of the same instant has been recorded whatever order the simulator
    // runs them in.
    localparam real SETTLE_NS = 0.001;
    real t_top_close = -1.0e9, t_top_open = -1.0e9;
    real t_sample_on = -1.0e9, t_sample_off = -1.0e9;
    real t_ref_on[8], t_ref_off[8], t_zero_on[8], t_zero_off[8];
    real t_zt_on = -1.0e9, t_zt_off = -1.0e9;
    real t_comp_rise = -1.0e9;

    initial begin
        for (int k = 0; k < 8; k++) begin
            t_ref_on[k] = -1.0e9; t_ref_off[k] = -1.0e9;
            t_zero_on[k] = -1.0e9; t_zero_off[k] = -1.0e9;
        end
    end

    function automatic bit drivers_off();
        return (ref_b == 8'hff) && (zero == 8'h00) && !zero_t;
    endfunction

    function automatic real last_driver_off();
        real latest = t_zt_off;
        for (int k = 0; k < 8; k++) begin
            if (t_ref_off[k] > latest) latest = t_ref_off[k];
            if (t_zero_off[k] > latest) latest = t_zero_off[k];
        end
        return latest;
    endfunction

    always @(negedge top_b) t_top_close = $realtime;
    always @(posedge sample) t_sample_on = $realtime;
    always @(negedge sample) t_sample_off = $realtime;
    always @(posedge zero_t) t_zt_on = $realtime;
    always @(negedge zero_t) t_zt_off = $realtime;

    always @(posedge top_b) begin
        t_top_open = $realtime;
        fork
            top_opens($realtime);
        join_none
    end

    // The top-plate switches open with the VIN gates still closed, after a full sampling window.
    task automatic top_opens(input real t);
        #(SETTLE_NS);
        if (!checking)
            return;
        if (!sample || t_sample_off >= t)
            fail("top-plate switches open after the VIN gates");
        if ((t - t_top_close) < SAMPLE_CYCLES * period_ns - 0.001)
            fail($sformatf("top-plate switches closed for %0.3f ns only", t - t_top_close));
        if ((t - t_sample_on) < SAMPLE_CYCLES * period_ns - 2.0)
            fail($sformatf("VIN gates closed for %0.3f ns only", t - t_sample_on));
    endtask

    always @(posedge sample) begin
        fork
            sample_closes($realtime);
        join_none
    end

    // The VIN gates close after the top-plate switches have closed and the drivers have let go.
    task automatic sample_closes(input real t);
        #(SETTLE_NS);
        if (!checking)
            return;
        if (top_b || (t - t_top_close) < MIN_GAP_NS)
            fail("VIN gates close before the top-plate switches, or too soon after them");
        if (!drivers_off() || (t - last_driver_off()) < MIN_GAP_NS)
            fail("VIN gates close before the drivers let go, or too soon after them");
    endtask

    always @(negedge sample) begin
        fork
            sample_opens($realtime);
        join_none
    end

    task automatic sample_opens(input real t);
        #(SETTLE_NS);
        if (!checking)
            return;
        if (!top_b || (t - t_top_open) < MIN_GAP_NS)
            fail("VIN gates open before the top-plate switches, or too soon after them");
    endtask

    // A driver that turns on needs the VIN gates and the plate's other driver off for a gap, the
    // top-plate switches open and the comparator idle.
    task automatic driver_on(input string name, input real t, input int plate);
        real other_off;
        bit other_on;
        #(SETTLE_NS);
        if (!checking)
            return;
        if (plate < 0) begin
            other_off = -1.0e9;
            other_on = 1'b0;
        end else if (t_ref_on[plate] == t) begin
            other_off = t_zero_off[plate];
            other_on = zero[plate];
        end else begin
            other_off = t_ref_off[plate];
            other_on = !ref_b[plate];
        end
        if (sample || (t - t_sample_off) < MIN_GAP_NS)
            fail({name, " turns on before the VIN gates open, or too soon after them"});
        if (other_on || (t - other_off) < MIN_GAP_NS)
            fail({name, " turns on before the plate's other driver lets go, or too soon after it"});
        if (!top_b)
            fail({name, " turns on while the top-plate switches are closed"});
        if (comp_clk && t_comp_rise < t)
            fail({name, " turns on while the comparator decides"});
    endtask

    task automatic driver_off(input string name);
        if (checking && comp_clk)
            fail({name, " turns off while the comparator decides"});
    endtask

    genvar plate;
    generate
        for (plate = 0; plate < 8; plate = plate + 1) begin : g_plate
            always @(negedge ref_b[plate]) begin
                t_ref_on[plate] = $realtime;
                fork
                    driver_on($sformatf("VREF driver %0d", plate), $realtime, plate);
                join_none
            end
            always @(posedge ref_b[plate]) begin
                t_ref_off[plate] = $realtime;
                driver_off($sformatf("VREF driver %0d", plate));
            end
            always @(posedge zero[plate]) begin
                t_zero_on[plate] = $realtime;
                fork
                    driver_on($sformatf("VSS driver %0d", plate), $realtime, plate);
                join_none
            end
            always @(negedge zero[plate]) begin
                t_zero_off[plate] = $realtime;
                driver_off($sformatf("VSS driver %0d", plate));
            end
        end
    endgenerate

    always @(posedge zero_t) begin
        fork
            driver_on("VSS driver of the terminating unit", $realtime, -1);
        join_none
    end

    // At the end of sampling the MSB goes to VREF and every other plate to VSS at one instant.
    always @(negedge ref_b[7]) begin
        fork
            first_trial($realtime);
        join_none
    end

    task automatic first_trial(input real t);
        #(SETTLE_NS);
        if (!checking || decisions != 0 || t_sample_off < t_top_open)
            return;
        for (int k = 0; k < 7; k++)
            if (!zero[k] || t_zero_on[k] != t)
                fail($sformatf("plate %0d does not go to VSS with the MSB's trial", k));
        if (!zero_t || t_zt_on != t)
            fail("the terminating unit does not go to VSS with the MSB's trial");
    endtask

    always @(posedge comp_clk) t_comp_rise = $realtime;

    always @(negedge comp_clk) begin
        if (checking && ($realtime - t_comp_rise) < DECIDE_NS + 0.001)
            fail("comparator clock shorter than the decision time");
    end

    always @(negedge clk) begin
        if (checking && sample_b == sample)
            fail("SAMPLE_B is not the complement of SAMPLE");
        if (checking && sample && !drivers_off())
            fail("VIN gates and a driver on together");
        if (checking && ((~ref_b) & zero) != 8'h00)
            fail("VREF and VSS drivers of one plate on together");
    end

    // EOC AND RESULT
    integer eoc_count = 0;
    integer eoc_cycle = 0;  // the CLK edge, counted as `cycles`, at which EOC last rose
    reg [7:0] held = 8'h00;

    always @(posedge eoc) begin
        eoc_count = eoc_count + 1;
        eoc_cycle = cycles;
        held = d;
    end

    // D may change only with EOC's rise, so it must stand still from one falling CLK edge to the
    // next while EOC stays high.
    reg [7:0] last_d = 8'h00;
    reg last_eoc = 1'b0;

    always @(negedge clk) begin
        if (checking && eoc && last_eoc && d != last_d)
            fail("D changes while EOC is high");
        last_d = d;
        last_eoc = eoc;
    end

    // STIMULUS
    function automatic integer expected(input real level);
        integer code;
        code = $rtoi(level * 256.0);
        if (level * 256.0 < 0.0)
            code = 0;
        if (code > 255)
            code = 255;
        return code;
    endfunction

    // Raises START at the given offset after a falling CLK edge (0 to just under a period).
    task automatic raise_start(input real offset_ns);
        @(negedge clk);
        #(offset_ns);
        start = 1'b1;
    endtask

    task automatic lower_start();
        repeat (3) @(posedge clk);
        #1.0;
        start = 1'b0;
    endtask

    // One conversion from START to EOC; checks the code and the latency in CLK edges.
    task automatic convert(input real level, input real offset_ns, input string what);
        integer eocs_before, begun, code;
        vin = level;
        code = expected(level);
        eocs_before = eoc_count;
        raise_start(offset_ns);
        begun = cycles;
        lower_start();
        while (eoc_count == eocs_before) begin
            @(posedge clk);
            if (cycles - begun > LATENCY_MAX + 2)
                fail({what, ": no EOC"});
        end
        #0.01;
        if (eoc_cycle - begun < LATENCY_MIN || eoc_cycle - begun > LATENCY_MAX)
            fail($sformatf("%s: EOC %0d edges after START", what, eoc_cycle - begun));
        if (held !== code[7:0])
            fail($sformatf("%s: VIN %0.6f VREF gives %0d, expected %0d", what, level, held, code));
        checking = 1'b1;
    endtask

    task automatic finish_frame();
        repeat (3) @(posedge clk);
    endtask

    string test;
    integer first_cycle;
    real levels[6];

    initial begin
        if ($value$plusargs("test=%s", test) == 0)
            test = "workload";
        repeat (4) @(posedge clk);
        // The first conversion brings the block out of its power-up state.
        convert(128.5 / 256.0, 10.0, "first conversion");
        if (test == "workload") begin
            levels = '{0.26, 0.6, 0.852, 0.0, 0.998, 0.502};
            first_cycle = cycles;
            for (int round = 0; round < 3; round++)
                foreach (levels[i]) begin
                    convert(levels[i], 12.0, $sformatf("workload %0d", i));
                    // START every 25 CLK cycles: 1 MS/s
                    while ((cycles - first_cycle) % 25 != 24)
                        @(posedge clk);
                end
            $display("FIGURE cycles %0d", cycles - first_cycle);
        end else if (test == "codes") begin
            for (int k = 0; k < 256; k++) begin
                convert((k + 0.5) / 256.0, 7.0, $sformatf("middle of code %0d", k));
                if (k > 0) begin
                    convert(k / 256.0 + 1.0e-6, 7.0, $sformatf("above transition %0d", k));
                    convert(k / 256.0 - 1.0e-6, 7.0, $sformatf("below transition %0d", k));
                end
            end
        end else if (test == "phases") begin
            for (int phase = 0; phase < 16; phase++) begin
                convert(0.26, phase * period_ns / 16.0, $sformatf("phase %0d", phase));
                convert(0.852, phase * period_ns / 16.0 + 0.001, $sformatf("phase %0d late", phase));
                finish_frame();
            end
        end else if (test == "restart") begin
            // A one-cycle START, then a second one whose edge is recognised while the first
            // frame's counter holds each count from 1 to 20 (count 0 would need two edges on
            // consecutive cycles), and twice while idle. The second conversion must give its
            // own code; the first gives an EOC only when it has copied its result.
            for (int count = 1; count <= 22; count++) begin : one_restart
                integer eocs_before, begun;
                eocs_before = eoc_count;
                vin = 0.852;
                @(negedge clk);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                repeat (count) @(negedge clk);
                vin = 0.26;
                start = 1'b1;
                begun = cycles;
                @(negedge clk);
                start = 1'b0;
                while (eoc_count < eocs_before + (count > 20 ? 2 : 1)) begin
                    @(posedge clk);
                    if (cycles - begun > LATENCY_MAX + 2)
                        fail($sformatf("restart at count %0d: no EOC", count));
                end
                #0.01;
                if (held !== 8'd66)
                    fail($sformatf("restart at count %0d: gives %0d, expected 66", count, held));
                if (eoc_cycle - begun < LATENCY_MIN || eoc_cycle - begun > LATENCY_MAX)
                    fail($sformatf("restart at count %0d: EOC %0d edges after START", count, eoc_cycle - begun));
                repeat (4) @(posedge clk);
                if (eoc_count != eocs_before + (count > 20 ? 2 : 1))
                    fail($sformatf("restart at count %0d: %0d EOC", count, eoc_count - eocs_before));
            end
        end else begin
            fail({"unknown test ", test});
        end
        finish_frame();
        if (failures == 0)
            $display("BENCH PASS");
        $finish;
    end
endmodule

`default_nettype wire
