// Register file

`timescale 1ns / 1ps

module registers (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       strapped,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    input  logic       locked,
    input  logic       lock_lost,
    input  logic       ref_lost,
    input  logic       ref_missed,
    input  logic       cal_fail,
    input  logic [1:0] band,
    input  logic [7:0] switch_count,
    output logic       enable,
    output logic       restart,
    output logic       override,
    output logic [1:0] override_band,
    output logic [3:0] lock_samples,
    output logic [3:0] unlock_samples,
    output logic       count_clear,
    output logic [7:0] reg_rdata,
    output logic       needs_clock
);

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] STATUS  = 2'd1;
    localparam logic [1:0] COUNT   = 2'd2;
    localparam logic [1:0] SAMPLES = 2'd3;

    // A strapped start claims lock, so it takes two samples to lock until the
    // counts are written.
    localparam logic [3:0] STRAPPED_LOCK = 4'd1;

    logic lock_lost_flag, ref_lost_flag, ref_miss_flag;
    logic control_write, status_write;
    logic samples_written;
    logic [3:0] lock_setting;
    logic       enable_next, restart_next, override_next, samples_written_next;
    logic [1:0] override_band_next;
    logic [3:0] lock_setting_next, unlock_samples_next;
    logic       lock_lost_next, ref_lost_next, ref_miss_next;

    assign lock_samples = strapped && !samples_written ? STRAPPED_LOCK : lock_setting;

    assign control_write = reg_write && reg_addr == CONTROL;
    assign status_write  = reg_write && reg_addr == STATUS;
    assign count_clear   = reg_write && reg_addr == COUNT;

    // control and lock counts
    always_comb begin
        enable_next          = enable;
        restart_next         = 1'b0;
        override_next        = override;
        override_band_next   = override_band;
        lock_setting_next    = lock_setting;
        unlock_samples_next  = unlock_samples;
        samples_written_next = samples_written;

        if (control_write) begin
            enable_next        = reg_wdata[0];
            override_next      = reg_wdata[2];
            override_band_next = reg_wdata[4:3];
            // a new override re-runs the sequence like a restart
            restart_next       = reg_wdata[1] || reg_wdata[2] != override
                                 || (reg_wdata[2] && reg_wdata[4:3] != override_band);
        end

        if (reg_write && reg_addr == SAMPLES) begin
            lock_setting_next    = reg_wdata[3:0];
            unlock_samples_next  = reg_wdata[7:4];
            samples_written_next = 1'b1;
        end
    end

    // sticky flags, cleared by writing 1
    always_comb begin
        lock_lost_next = lock_lost_flag;
        ref_lost_next  = ref_lost_flag;
        ref_miss_next  = ref_miss_flag;

        if (lock_lost)
            lock_lost_next = 1'b1;
        else if (status_write && reg_wdata[1])
            lock_lost_next = 1'b0;

        if (ref_lost)
            ref_lost_next = 1'b1;
        else if (status_write && reg_wdata[2])
            ref_lost_next = 1'b0;

        if (ref_missed)
            ref_miss_next = 1'b1;
        else if (status_write && reg_wdata[6])
            ref_miss_next = 1'b0;
    end

    // ask for the next clock edge only when the state changes
    assign needs_clock = {enable_next, restart_next, override_next, override_band_next, lock_setting_next,
                          unlock_samples_next, samples_written_next, lock_lost_next, ref_lost_next, ref_miss_next}
                         != {enable, restart, override, override_band, lock_setting,
                             unlock_samples, samples_written, lock_lost_flag, ref_lost_flag, ref_miss_flag};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable          <= 1'b1;
            restart         <= 1'b0;
            override        <= 1'b0;
            override_band   <= 2'd0;
            lock_setting    <= 4'd15;
            unlock_samples  <= 4'd3;
            samples_written <= 1'b0;
            lock_lost_flag  <= 1'b0;
            ref_lost_flag   <= 1'b0;
            ref_miss_flag   <= 1'b0;
        end else begin
            enable          <= enable_next;
            restart         <= restart_next;
            override        <= override_next;
            override_band   <= override_band_next;
            lock_setting    <= lock_setting_next;
            unlock_samples  <= unlock_samples_next;
            samples_written <= samples_written_next;
            lock_lost_flag  <= lock_lost_next;
            ref_lost_flag   <= ref_lost_next;
            ref_miss_flag   <= ref_miss_next;
        end

    // read back
    always_comb
        case (reg_addr)
            CONTROL: reg_rdata = {3'b000, override_band, override, 1'b0, enable};
            STATUS:  reg_rdata = {1'b0, ref_miss_flag, band, cal_fail, ref_lost_flag, lock_lost_flag, locked};
            COUNT:   reg_rdata = switch_count;
            default: reg_rdata = {unlock_samples, lock_samples};
        endcase

endmodule
