// Logic unit test

`timescale 1ns / 1ps

module logic_test;

    localparam real PERIOD = 16.0;

    // window comparator thresholds as fractions of vdd
    localparam real CLAMP_LOW   = 11.0 / 30.0;
    localparam real SEARCH_LOW  = 13.0 / 30.0;
    localparam real SEARCH_HIGH = 17.0 / 30.0;
    localparam real CLAMP_HIGH  = 19.0 / 30.0;

    // loop model
    localparam real PRESET_LEVEL = 0.95;
    localparam real PUMP_STEP    = 0.03;
    localparam real LOCK_WINDOW  = 0.02;

    logic       clk_div = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       v_low = 1'b0, v_high = 1'b0, s_low = 1'b0, s_high = 1'b0;
    logic       present = 1'b1;
    logic       detector_a = 1'b1, detector_b = 1'b1;
    logic       early = 1'b1, late = 1'b0;
    logic       hold = 1'b0, ref_miss = 1'b0, switched = 1'b0;
    logic [1:0] strap_band = 2'd0;
    logic       strap_override = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [1:0] band;
    logic       preset, start, freeze, sel_enable, locked, cal_fail;
    logic [7:0] reg_rdata;

    // Icarus 13 reports a concatenation of known vectors as unknown, so the
    // outputs are gathered into one vector before $isunknown.
    logic [15:0] outputs;
    assign outputs = {band, preset, start, freeze, sel_enable, locked, cal_fail, reg_rdata};

    int passed = 0;
    int failed = 0;

    // each activity detector can also fall alone, as after a strike
    llatik_logic dut (.*, .present_a(present && detector_a), .present_b(present && detector_b));

    // clk_div stops with the reference
    always #(PERIOD / 2) if (clock_run || clk_div) clk_div = ~clk_div;

    // The model moves vctrl one step a clk_div period toward the band's lock
    // point. A band that cannot lock dithers around its point without ever
    // reading inside the window.
    logic model_on = 1'b1;
    real  vctrl = 0.5;
    real        lock0 = 0.5, lock1 = 0.5, lock2 = 0.5, lock3 = 0.5;
    logic [3:0] lockable = 4'b1111;

    function automatic real lock_point(input logic [1:0] index);
        case (index)
            2'd0:    return lock0;
            2'd1:    return lock1;
            2'd2:    return lock2;
            default: return lock3;
        endcase
    endfunction

    // A line shorter than half the period reads late to the window samplers
    // while the detector pumps it down, for the first samples after a preset.
    int alias_samples = 0;
    int alias_left = 0;
    always @(posedge preset) alias_left = alias_samples;

    always @(negedge clk_div or posedge preset)
        if (model_on) begin
            real error;
            if (preset)
                vctrl = PRESET_LEVEL;
            else if (start && alias_left > 0) begin
                vctrl -= PUMP_STEP;
                alias_left--;
            end else if (start && !hold && !freeze) begin
                if (early && !v_low)
                    vctrl -= PUMP_STEP;
                else if (late && !v_high)
                    vctrl += PUMP_STEP;
            end
            error  = vctrl - lock_point(band);
            v_low  = vctrl < CLAMP_LOW;
            s_low  = vctrl < SEARCH_LOW;
            s_high = vctrl > SEARCH_HIGH;
            v_high = vctrl > CLAMP_HIGH;
            if (start && alias_left > 0) begin
                early = 1'b0;
                late  = 1'b1;
            end else if (lockable[band] && error <= LOCK_WINDOW && error >= -LOCK_WINDOW) begin
                early = 1'b0;
                late  = 1'b0;
            end else begin
                early = error > 0.0;
                late  = error <= 0.0;
            end
        end

    // bands at each rise of start, and every preset
    string band_trace = "";
    int    preset_rises = 0;
    always @(posedge start) band_trace = {band_trace, $sformatf("%0d", band)};
    always @(posedge preset) preset_rises++;

    int freeze_rises = 0;
    always @(posedge freeze) freeze_rises++;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s at %0.1f ns", name, $realtime);
        end
    endtask

    // Drive the port away from the rising edge, as the analog domain does.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_div);
        #(PERIOD / 4);
    endtask

    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        cycles(1);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // reset with the model set for a scenario
    task automatic reset_with(input real point0, input real point1, input real point2, input real point3,
                              input logic [3:0] can_lock, input real start_level);
        rst_n = 1'b0;
        cycles(3);
        lock0        = point0;
        lock1        = point1;
        lock2        = point2;
        lock3        = point3;
        lockable     = can_lock;
        vctrl        = start_level;
        band_trace   = "";
        preset_rises = 0;
        cycles(1);
        rst_n = 1'b1;
    endtask

    task automatic wait_locked(input int limit, output int count);
        count = 0;
        while (!locked && count < limit) begin
            cycles(1);
            count++;
        end
    endtask

    task automatic wait_cal_fail(input int limit, output int count);
        count = 0;
        while (!cal_fail && count < limit) begin
            cycles(1);
            count++;
        end
    endtask

    task automatic toggle_switched(input real gap);
        #(gap) switched = ~switched;
    endtask

    // stop the reference with clk_div low, for a time
    task automatic lose_reference(input real gap);
        @(negedge clk_div);
        #2 clock_run = 1'b0;
        #3 present = 1'b0;
        #(gap) present = 1'b1;
        #1 clock_run = 1'b1;
    endtask

    // wait for a given band trace
    task automatic wait_trace(input string trace, input int limit);
        int waited = 0;
        while (band_trace != trace && waited < limit) begin
            cycles(1);
            waited++;
        end
    endtask

    // Touch v_high between samples every spacing samples, as a clamp that the
    // line holds chatters, until a preset or the limit.
    task automatic chatter(input int spacing, input int limit, output int count);
        int presets_before;
        presets_before = preset_rises;
        count  = 0;
        while (preset_rises == presets_before && count < limit) begin
            if (count % spacing == 0) begin
                #2 v_high = 1'b1;
                #2 v_high = 1'b0;
            end
            cycles(1);
            count++;
        end
    endtask

    // Drop one activity detector, or both, for a time while the clock runs.
    // Nothing may move for one alone.
    task automatic drop_detector(input string name, input logic drop_a, input logic drop_b, input real gap);
        int         presets_before, freezes_before;
        logic [1:0] band_before;
        logic       kept;
        presets_before = preset_rises;
        freezes_before = freeze_rises;
        band_before    = band;
        kept           = locked;
        @(posedge clk_div);
        #3;
        if (drop_a) detector_a = 1'b0;
        if (drop_b) detector_b = 1'b0;
        fork
            #(gap);
            while (detector_a == !drop_a && detector_b == !drop_b) begin
                #0.5;
                kept &= locked && !freeze;
            end
        join_any
        disable fork;
        detector_a = 1'b1;
        detector_b = 1'b1;
        repeat (40) begin
            cycles(1);
            kept &= locked && !freeze;
        end
        check($sformatf("%s: no freeze, locked, band and preset kept", name),
              kept && freeze_rises == freezes_before && preset_rises == presets_before && band == band_before);
    endtask

    logic [7:0] value;
    int         count, rises;
    logic       seen;

    initial begin
        $display("logic unit test");

        // reset
        cycles(3);
        check("outputs known in reset", !$isunknown(outputs));
        check("band 0 in reset", band == 2'd0 && !preset && !start);

        // cold start, no register write
        $display("-- cold start in band 0");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        cycles(1);
        read_register(2'd0, value);
        check("control resets to enabled", value == 8'h01);
        read_register(2'd3, value);
        check("lock counts reset to 16 and 4", value == 8'h3f);
        count = 0;
        while (!preset && count < 20) begin
            cycles(1);
            count++;
        end
        check("preset without a register write", preset && band == 2'd0 && !start);
        count = 0;
        while (preset && count < 20) begin
            @(posedge clk_div);
            #1;
            count++;
        end
        check("preset lasts 8 cycles", count == 8);
        cycles(1);
        check("start low one cycle after preset", !start);
        cycles(1);
        check("start two cycles after preset", start);
        wait_locked(200, count);
        check("locked in band 0", locked && band == 2'd0);
        check("sel_enable follows locked", sel_enable);
        cycles(80);
        check("band 0 accepted, no further preset", locked && preset_rises == 1 && band_trace == "0");
        read_register(2'd1, value);
        check("status locked in band 0", value == 8'h01);

        // search past a band too fast for the slow clamp
        $display("-- band 0 early at v_low, lock in band 1");
        reset_with(0.2, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(400, count);
        cycles(80);
        check("band 1 accepted after band 0 at v_low", locked && band == 2'd1 && band_trace == "01");
        check("one preset a band", preset_rises == 2 && !cal_fail);

        // accept a lock in the upper part of the window
        $display("-- lock above s_high accepted");
        reset_with(0.62, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(400, count);
        cycles(80);
        check("band 0 accepted with s_high", locked && band == 2'd0 && band_trace == "0" && s_high);

        // fast-side lock kept as candidate
        $display("-- candidate band 0, band 1 late at v_high");
        reset_with(0.40, 1.2, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        check("first lock in band 0 below s_low", locked && band == 2'd0 && s_low);
        cycles(200);
        check("candidate band 0 taken again", locked && band == 2'd0 && band_trace == "010");
        check("preset on the return", preset_rises == 3 && !cal_fail);

        // fast-side lock in band 3 is accepted at once
        $display("-- fast-side locks up to band 3");
        reset_with(0.1, 0.1, 0.1, 0.40, 4'b1111, 0.5);
        wait_locked(1000, count);
        cycles(80);
        check("band 3 accepted below s_low", locked && band == 2'd3 && band_trace == "0123" && !cal_fail);

        // candidate band 1 and a time-out in every later band
        $display("-- candidate band 1, time-out in bands 2 and 3");
        reset_with(0.1, 0.40, 0.5, 0.5, 4'b0011, 0.5);
        count = 0;
        while (band_trace != "01231" && count < 1000) begin
            cycles(1);
            count++;
        end
        wait_locked(200, count);
        cycles(80);
        check("return to band 1 after band 3's time-out", locked && band == 2'd1 && band_trace == "01231" && !cal_fail);

        // no band can lock
        $display("-- every band too fast");
        reset_with(0.1, 0.1, 0.1, 0.1, 4'b1111, 0.5);
        wait_cal_fail(1000, count);
        check("cal_fail after band 3 at v_low", cal_fail && band == 2'd3 && band_trace == "0123");
        check("loop stopped in cal_fail", !start && !preset && !locked);
        cycles(100);
        read_register(2'd1, value);
        check("cal_fail sticky in status", cal_fail && value[3]);

        $display("-- no band locks, time-out in band 3");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b0000, 0.5);
        count = 0;
        while (band_trace != "0123" && count < 1000) begin
            cycles(1);
            count++;
        end
        count = 0;
        while (!cal_fail && count < 200) begin
            cycles(1);
            count++;
        end
        check("band 3 times out in 64 samples", cal_fail && count >= 63 && count <= 65);
        check("cal_fail after band 3's time-out", cal_fail && band == 2'd3 && !locked);

        $display("-- band 0 late at v_high");
        reset_with(1.2, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_cal_fail(200, count);
        check("cal_fail in band 0 late at v_high", cal_fail && band == 2'd0 && band_trace == "0");
        check("cal_fail before band 0's time-out", count < 40);

        // a short line reads late at v_high straight after the preset
        $display("-- band 0 read late at v_high after the preset");
        alias_samples = 6;
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        cycles(80);
        check("late at v_high after the preset keeps band 0", locked && band == 2'd0 && band_trace == "0" && !cal_fail);
        alias_samples = 0;

        // restart clears cal_fail and searches again
        reset_with(1.2, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_cal_fail(200, count);
        lock0 = 0.5;
        write_register(2'd0, 8'h03);
        cycles(1);
        check("restart clears cal_fail", !cal_fail);
        wait_locked(200, count);
        check("lock after restart", locked && band == 2'd0);

        // loss of lock inside the window keeps the band
        $display("-- loss of lock inside the window");
        rises = preset_rises;
        lock0 = 0.62;
        count = 0;
        while (locked && count < 40) begin
            cycles(1);
            count++;
        end
        check("lock lost on a step of the lock point", !locked);
        wait_locked(100, count);
        check("lock again with no preset", locked && preset_rises == rises && band == 2'd0);
        read_register(2'd1, value);
        check("sticky loss of lock set", value[1]);
        write_register(2'd1, 8'h02);
        read_register(2'd1, value);
        check("sticky loss of lock cleared by 1", !value[1]);

        // loss of lock at a clamp searches again
        $display("-- loss of lock at the slow clamp");
        band_trace = "";
        lock0 = 0.1;
        count = 0;
        while (preset_rises == rises && count < 200) begin
            cycles(1);
            count++;
        end
        check("preset after lock lost at v_low", preset && band == 2'd0);
        wait_locked(400, count);
        cycles(80);
        check("search again from band 0, lock in band 1", locked && band == 2'd1 && band_trace == "01");

        // reference lost while locked
        $display("-- reference lost while locked");
        rises = preset_rises;
        band_trace = "";
        lock0 = 0.5;
        fork
            lose_reference(100.0);
            begin
                @(negedge present);
                #0.5;
                check("freeze at once", freeze);
                check("locked and sel_enable clear at once", !locked && !sel_enable);
            end
        join
        count = 0;
        seen  = 1'b0;
        while (freeze && count < 60) begin
            @(posedge clk_div);
            #1;
            count++;
            seen |= preset;
        end
        check("freeze released 32 to 35 cycles after the return", count >= 32 && count <= 35);
        check("no preset while frozen", !seen);
        count = 0;
        while (!preset && count < 10) begin
            cycles(1);
            count++;
        end
        check("fresh preset in band 0 after the return", preset && band == 2'd0 && preset_rises == rises + 1);
        wait_locked(200, count);
        check("lock after the return", locked && band == 2'd0);
        read_register(2'd1, value);
        check("sticky loss of reference set", value[2]);
        write_register(2'd1, 8'h04);
        read_register(2'd1, value);
        check("sticky loss of reference cleared", !value[2]);

        // reference lost while searching
        $display("-- reference lost while searching");
        reset_with(0.2, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        count = 0;
        while (band_trace != "01" && count < 400) begin
            cycles(1);
            count++;
        end
        cycles(5);
        rises = preset_rises;
        lose_reference(50.0);
        check("freeze while searching", freeze && !locked);
        count = 0;
        while (!preset && count < 60) begin
            cycles(1);
            count++;
        end
        check("fresh preset in band 0 after the return", preset && band == 2'd0 && preset_rises == rises + 1);
        wait_locked(400, count);
        cycles(80);
        check("search again from band 0, lock in band 1", locked && band == 2'd1 && band_trace == "0101");

        // ref_miss with the reference present
        $display("-- ref_miss with present high");
        rises = preset_rises;
        #2 ref_miss = 1'b1;
        #1;
        check("ref_miss clears locked at once", !locked && !sel_enable);
        check("ref_miss sets no freeze", !freeze);
        #2 ref_miss = 1'b0;
        count = 0;
        while (!locked && count < 40) begin
            cycles(1);
            count++;
            if (preset || !start || freeze) count = 100;
        end
        check("relock in the held band with no preset", locked && band == 2'd1 && preset_rises == rises);
        $display("       relock %0d cycles after ref_miss", count);
        check("relock needs 16 fresh samples", count >= 16 && count <= 20);
        read_register(2'd1, value);
        check("sticky ref_miss set", value[6]);

        // locks at a clamp during the search
        $display("-- band 0 locks at v_low, lock in band 1");
        reset_with(0.35, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_trace("01", 400);
        wait_locked(200, count);
        cycles(80);
        check("lock at v_low not taken, band 1 accepted", locked && band == 2'd1 && band_trace == "01" && !v_low);

        $display("-- band 3 locks at v_low");
        reset_with(0.1, 0.1, 0.1, 0.35, 4'b1111, 0.5);
        seen = 1'b0;
        count = 0;
        while (!cal_fail && count < 1000) begin
            cycles(1);
            count++;
            seen |= dut.sequencer.state.name() == "RUN";
        end
        check("cal_fail after band 3 locks at v_low", cal_fail && band == 2'd3 && band_trace == "0123");
        check("no run with a lock at v_low", !seen && !start);

        $display("-- band 0 locks at v_high");
        reset_with(0.65, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        count = 0;
        while (!dut.lock_detected && count < 200) begin
            cycles(1);
            count++;
        end
        wait_cal_fail(400, count);
        $display("       cal_fail %0d samples after the lock at v_high", count);
        check("cal_fail after band 0 locks at v_high", cal_fail && band == 2'd0 && band_trace == "0");
        check("lock at v_high waited out for a band time-out", count >= 64 && count <= 70);
        read_register(2'd1, value);
        check("no lock shown, no loss of lock recorded", !value[0] && !value[1]);

        $display("-- band 0 reads locked at v_high on its way down");
        reset_with(0.65, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        count = 0;
        while (!dut.lock_detected && count < 200) begin
            cycles(1);
            count++;
        end
        cycles(40);
        check("lock at v_high not shown", !locked && v_high && !cal_fail);
        lock0 = 0.55;
        wait_locked(100, count);
        cycles(80);
        check("lock taken once v_high falls", locked && band == 2'd0 && band_trace == "0" && !cal_fail);

        $display("-- candidate band 0, band 1 locks at v_high");
        reset_with(0.40, 0.65, 0.5, 0.5, 4'b1111, 0.5);
        wait_trace("010", 600);
        wait_locked(200, count);
        cycles(80);
        check("return to candidate band 0", locked && band == 2'd0 && band_trace == "010" && !v_high && !cal_fail);

        // nearer lock, ranked by the search flags
        $display("-- candidate below s_low, next band above s_high");
        reset_with(0.40, 0.60, 0.5, 0.5, 4'b1111, 0.5);
        wait_trace("01", 400);
        count = 0;
        seen  = 1'b0;
        while (!dut.lock_detected && count < 200) begin
            cycles(1);
            count++;
            seen |= locked;
        end
        check("band 1 locks above s_high, not shown on locked", dut.lock_detected && band == 2'd1 && s_high && !v_high && !seen && !locked);
        wait_trace("010", 200);
        wait_locked(200, count);
        cycles(80);
        check("tie across the window goes to candidate band 0", locked && band == 2'd0 && band_trace == "010" && s_low);
        check("one preset for the return", preset_rises == 3 && !cal_fail);

        $display("-- candidate below s_low, next band inside");
        reset_with(0.40, 0.50, 0.5, 0.5, 4'b1111, 0.5);
        wait_trace("01", 400);
        wait_locked(200, count);
        cycles(80);
        check("band 1 inside the search window wins", locked && band == 2'd1 && band_trace == "01" && preset_rises == 2);

        $display("-- two bands below s_low, the third inside");
        reset_with(0.38, 0.40, 0.50, 0.5, 4'b1111, 0.5);
        wait_trace("012", 800);
        wait_locked(200, count);
        cycles(80);
        $display("       trace %s, band %0d, locked %0d, cal_fail %0d", band_trace, band, locked, cal_fail);
        check("later band below s_low replaces the candidate, band 2 wins",
              locked && band == 2'd2 && band_trace == "012" && !cal_fail);

        $display("-- bands 2 and 3 below s_low");
        reset_with(0.1, 0.1, 0.38, 0.40, 4'b1111, 0.5);
        wait_trace("0123", 1000);
        wait_locked(200, count);
        cycles(80);
        check("band 3 below s_low beats candidate band 2", locked && band == 2'd3 && band_trace == "0123" && !cal_fail);

        // clamps while running
        $display("-- clamp touched in run and released");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        cycles(20);
        rises = preset_rises;
        lock0 = 0.65;
        count = 0;
        while (!v_high && count < 40) begin
            cycles(1);
            count++;
        end
        cycles(14);
        check("v_high held for 14 samples", v_high);
        lock0 = 0.5;
        wait_locked(200, count);
        cycles(80);
        check("no new search, lock regained in band 0", locked && band == 2'd0 && preset_rises == rises);

        $display("-- clamp in run while hold masks the samples");
        rises = preset_rises;
        lock0 = 0.65;
        count = 0;
        while (!v_high && count < 40) begin
            cycles(1);
            count++;
        end
        cycles(8);
        repeat (3) begin
            hold = 1'b1;
            cycles(14);
            hold = 1'b0;
            cycles(6);
        end
        check("v_high for 68 samples, 26 unmasked", v_high);
        lock0 = 0.5;
        wait_locked(200, count);
        cycles(80);
        check("masked samples at a clamp not counted, no new search", locked && band == 2'd0 && preset_rises == rises);

        $display("-- clamp in run that persists");
        rises = preset_rises;
        band_trace = "";
        lock0 = 0.65;
        count = 0;
        while (!v_high && count < 40) begin
            cycles(1);
            count++;
        end
        count = 0;
        while (preset_rises == rises && count < 100) begin
            cycles(1);
            count++;
        end
        $display("       preset %0d samples after v_high", count);
        check("new search 32 unmasked samples after the filter", preset_rises == rises + 1 && count >= 33 && count <= 40);
        check("search from band 0", band == 2'd0);
        wait_cal_fail(400, count);
        check("band 0 at v_high again gives cal_fail, not a lock at the clamp", cal_fail && band_trace == "0");

        $display("-- clamp in run that chatters between samples");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        cycles(20);
        rises = preset_rises;
        model_on = 1'b0;
        early    = 1'b0;
        late     = 1'b1;
        chatter(9, 300, count);
        check("touches 8 quiet samples apart never search", preset_rises == rises && !v_high);
        chatter(2, 100, count);
        $display("       preset %0d samples after the first touch", count);
        check("touches every other sample search after 32 samples", preset_rises == rises + 1 && count >= 33 && count <= 38);
        chatter(1, 20, count);
        model_on = 1'b1;
        cycles(4);
        rises = preset_rises;
        wait_locked(400, count);
        cycles(20);
        chatter(8, 100, count);
        $display("       preset %0d samples after the first touch", count);
        check("touches 7 quiet samples apart search after 32 samples", preset_rises == rises + 1 && count >= 33 && count <= 42);
        model_on = 1'b1;

        // one activity detector alone
        $display("-- one activity detector low");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        cycles(20);
        drop_detector("present_a low for 2 ns", 1'b1, 1'b0, 2.0);
        drop_detector("present_a low for 100 ns", 1'b1, 1'b0, 100.0);
        drop_detector("present_b low for 2 ns", 1'b0, 1'b1, 2.0);
        drop_detector("present_b low for 100 ns", 1'b0, 1'b1, 100.0);

        $display("-- both activity detectors low");
        rises = preset_rises;
        @(posedge clk_div);
        #3 detector_a = 1'b0;
        #20;
        check("one detector low, no freeze", !freeze && locked);
        detector_b = 1'b0;
        #0.5;
        check("both low: freeze at once", freeze);
        check("both low: locked and sel_enable clear at once", !locked && !sel_enable);
        #30 detector_a = 1'b1;
        #0.5;
        check("freeze kept with one detector back", freeze);
        count = 0;
        seen  = 1'b0;
        while (freeze && count < 60) begin
            @(posedge clk_div);
            #1;
            count++;
            seen |= preset;
            if (count == 3)
                detector_b = 1'b1;
        end
        $display("       freeze released %0d cycles after present returned", count);
        check("freeze released 32 to 35 cycles after present returned", count >= 32 && count <= 35 && !seen);
        count = 0;
        while (!preset && count < 10) begin
            cycles(1);
            count++;
        end
        check("search again from band 0 after the return", preset && band == 2'd0 && preset_rises == rises + 1);
        wait_locked(200, count);
        check("lock after the return", locked && band == 2'd0);

        // strap override
        $display("-- strap override, band 2, start in lock");
        strap_override = 1'b1;
        strap_band     = 2'd2;
        rst_n          = 1'b0;
        cycles(2);
        check("strap band shown in reset", band == 2'd2);
        reset_with(0.1, 0.1, 0.55, 0.1, 4'b1111, 0.55);
        #2 strap_override = 1'b0;
        strap_band     = 2'd0;
        count = 0;
        seen  = 1'b0;
        while (!start && count < 20) begin
            @(posedge clk_div);
            #1;
            count++;
            seen |= preset || band != 2'd2;
        end
        check("start in band 2 with no preset", start && !seen && band == 2'd2);
        check("start within 3 cycles of reset", count <= 3);
        wait_locked(40, count);
        check("locked 2 samples after start", locked && count >= 2 && count <= 4);
        cycles(100);
        check("strapped band kept, straps sampled in reset", locked && band == 2'd2 && preset_rises == 0);

        // the strapped band returns after a loss of reference
        lose_reference(50.0);
        count = 0;
        while (!preset && count < 60) begin
            cycles(1);
            count++;
        end
        check("preset in band 2 after the return", preset && band == 2'd2);
        wait_locked(200, count);
        cycles(80);
        check("lock again in band 2, no search", locked && band == 2'd2 && band_trace == "22");

        // strapped start, edge by edge
        $display("-- strapped start on the first edge out of reset");
        model_on       = 1'b0;
        {v_low, v_high, s_low, s_high, early, late} = '0;
        strap_override = 1'b1;
        strap_band     = 2'd1;
        rst_n          = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        #2 strap_override = 1'b0;
        strap_band = 2'd0;
        rises = 0;
        count = 0;
        seen  = 1'b0;
        for (int edge_count = 1; edge_count <= 12; edge_count++) begin
            @(posedge clk_div);
            #1;
            if (start && rises == 0)
                rises = edge_count;
            if (locked && count == 0)
                count = edge_count;
            seen |= preset;
        end
        $display("       start on edge %0d, locked on edge %0d after reset", rises, count);
        check("start on the third clk_div edge after reset", rises == 3);
        check("no preset in a strapped start", !seen && band == 2'd1);

        // The first sample to pass the synchroniser is taken on the start edge
        // and counted two edges later, so two samples lock on edge 6.
        check("locked on edge 6, with no synchroniser reset value counted", count == 6);
        check("sel_enable with locked", sel_enable);
        read_register(2'd3, value);
        check("strapped start reads two samples to lock, four to unlock", value == 8'h31);
        write_register(2'd3, 8'h3f);
        read_register(2'd3, value);
        check("written lock counts replace the strapped one", value == 8'h3f);
        model_on = 1'b1;

        // hold and late together
        $display("-- hold and late together");
        reset_with(0.5, 0.5, 0.5, 0.5, 4'b1111, 0.5);
        wait_locked(200, count);
        cycles(5);
        check("locked before hold", locked);
        model_on = 1'b0;
        early    = 1'b0;
        late     = 1'b0;

        // one unmasked late sample drops lock from here on
        write_register(2'd3, 8'h0f);
        cycles(2);
        for (int phase = 1; phase < 16; phase += 3) begin
            #(phase) hold = 1'b1;
            late = 1'b1;
            cycles(6);
            #(phase) hold = 1'b0;
            late = 1'b0;
            cycles(3);
        end
        check("lock kept through hold and late at five phases, one-sample unlock", locked);

        // two hold pulses in one clk_div period mask the sample
        $display("-- two hold pulses in one period");
        check("locked with one-sample unlock", locked);
        @(posedge clk_div);
        #2 hold = 1'b1;
        late = 1'b1;
        #2 hold = 1'b0;
        #4 hold = 1'b1;
        #2 hold = 1'b0;
        @(posedge clk_div);
        #3 late = 1'b0;
        cycles(4);
        check("two pulses both count, lock kept", locked);
        read_register(2'd1, value);
        check("no loss of lock recorded", !value[1]);

        // a single late sample does drop it without hold
        @(posedge clk_div);
        #2 late = 1'b1;
        @(posedge clk_div);
        #3 late = 1'b0;
        cycles(4);
        check("one late sample unmasked drops lock", !locked);
        write_register(2'd3, 8'h3f);
        write_register(2'd1, 8'h02);
        wait_locked(40, count);
        check("locked again", locked);

        // hold that sticks
        $display("-- hold stuck");
        hold = 1'b1;
        cycles(2 + 16);
        check("locked through 16 masked samples", locked);
        cycles(1);
        check("unlocked on the 17th masked sample", !locked);
        cycles(1);
        read_register(2'd1, value);
        check("stuck hold sets loss of lock", value[1]);
        hold = 1'b0;
        write_register(2'd1, 8'h02);
        wait_locked(40, count);
        check("lock after hold released", locked && !preset);
        model_on = 1'b1;

        // register override re-runs the sequence without preset
        $display("-- register override");
        rises = preset_rises;
        write_register(2'd0, 8'h15);
        cycles(1);
        check("override drops start", !start);
        count = 0;
        while (!start && count < 10) begin
            cycles(1);
            count++;
        end
        check("start under override with no preset", start && preset_rises == rises && count <= 3);
        check("override band 2", band == 2'd2);
        read_register(2'd0, value);
        check("control reads override", value == 8'h15);
        write_register(2'd0, 8'h17);
        read_register(2'd0, value);
        check("restart reads 0", value == 8'h15);
        write_register(2'd0, 8'h01);
        cycles(2);
        check("override off searches with preset", preset && band == 2'd0);

        // enable low holds the loop idle
        write_register(2'd0, 8'h00);
        cycles(2);
        check("enable low drops start and lock", !start && !locked && !preset);
        write_register(2'd0, 8'h01);
        cycles(3);
        check("enable high presets again", preset);

        // switchovers
        $display("-- switchover count");
        switched = 1'b1;
        rst_n    = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(6);
        read_register(2'd2, value);
        check("switched high at reset release not counted", value == 8'd0);
        toggle_switched(1.0);
        cycles(3);
        read_register(2'd2, value);
        check("one switchover after reset", value == 8'd1);
        toggle_switched(1.0);
        cycles(2);
        toggle_switched(2.0);
        toggle_switched(5.0);
        cycles(2);
        toggle_switched(1.0);
        toggle_switched(4.0);
        toggle_switched(4.0);
        cycles(4);
        read_register(2'd2, value);
        check("back-to-back switchovers counted", value == 8'd7);
        write_register(2'd2, 8'h00);
        cycles(1);
        read_register(2'd2, value);
        check("count cleared by write", value == 8'd0);
        repeat (300) begin
            toggle_switched(2.0);
            cycles(1);
        end
        cycles(3);
        read_register(2'd2, value);
        check("count saturates at 255", value == 8'd255);

        check("outputs known at the end", !$isunknown(outputs));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
