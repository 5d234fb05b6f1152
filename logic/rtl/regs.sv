module regs (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        tick,

    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    output logic        mode_long,
    output logic        restart,
    output logic        idle_request,
    output logic        power_down,
    output logic [1:0]  pattern,
    output logic        oob_start,
    output logic        oob_long_gap,
    output logic [2:0]  long_pre,
    output logic [3:0]  long_post,
    output logic [5:0]  long_main,
    output logic [5:0]  short_main,
    output logic [4:0]  term_default,
    output logic        force_term,
    output logic        force_dcc,
    output logic        force_taps,
    output logic [4:0]  forced_term,
    output logic [5:0]  forced_dcc,
    output logic [2:0]  forced_pre,
    output logic [5:0]  forced_main,
    output logic [3:0]  forced_post,

    input  logic [15:0] status,
    input  logic [15:0] results,
    input  logic [15:0] codes
);
    localparam logic [3:0] CONTROL = 4'h0, LONG_TAPS = 4'h1, SHORT_TAPS = 4'h2, TERM = 4'h3,
                           FORCE = 4'h4, FORCED_CODES = 4'h5, FORCED_TAPS = 4'h6,
                           STATUS = 4'h8, RESULTS = 4'h9, CODES = 4'ha;

    // the tail total in long mode is 50 units
    assign long_main = 6'd50 - {3'd0, long_pre} - {2'd0, long_post};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_long <= 1'b1;
            restart <= 1'b0;
            idle_request <= 1'b0;
            power_down <= 1'b0;
            pattern <= 2'd0;
            oob_start <= 1'b0;
            oob_long_gap <= 1'b0;
            long_pre <= 3'd2;
            long_post <= 4'd8;
            short_main <= 6'd31;
            term_default <= 5'd16;
            force_term <= 1'b0;
            force_dcc <= 1'b0;
            force_taps <= 1'b0;
            forced_term <= 5'd16;
            forced_dcc <= 6'd32;
            forced_pre <= 3'd0;
            forced_main <= 6'd31;
            forced_post <= 4'd0;
        end else begin
            // restart is held until the sequencer's next tick
            if (tick)
                restart <= 1'b0;
            oob_start <= 1'b0;

            if (write_enable)
                case (address)
                    CONTROL: begin
                        mode_long <= write_data[0];
                        restart <= restart | write_data[1];
                        idle_request <= write_data[2];
                        power_down <= write_data[3];
                        pattern <= write_data[5:4];
                        oob_start <= write_data[6];
                        oob_long_gap <= write_data[7];
                    end
                    LONG_TAPS: begin
                        long_pre <= write_data[2:0];
                        long_post <= write_data[7:4];
                    end
                    SHORT_TAPS: short_main <= write_data[5:0];
                    TERM: term_default <= write_data[4:0];
                    FORCE: {force_taps, force_dcc, force_term} <= write_data[2:0];
                    FORCED_CODES: begin
                        forced_term <= write_data[4:0];
                        forced_dcc <= write_data[13:8];
                    end
                    FORCED_TAPS: begin
                        forced_pre <= write_data[2:0];
                        forced_main <= write_data[8:3];
                        forced_post <= write_data[12:9];
                    end
                    default: ;
                endcase
        end

    always_comb
        case (address)
            CONTROL:      read_data = {8'd0, oob_long_gap, 1'b0, pattern, power_down, idle_request,
                                       1'b0, mode_long};
            LONG_TAPS:    read_data = {2'd0, long_main, long_post, 1'b0, long_pre};
            SHORT_TAPS:   read_data = {10'd0, short_main};
            TERM:         read_data = {11'd0, term_default};
            FORCE:        read_data = {13'd0, force_taps, force_dcc, force_term};
            FORCED_CODES: read_data = {2'd0, forced_dcc, 3'd0, forced_term};
            FORCED_TAPS:  read_data = {3'd0, forced_post, forced_main, forced_pre};
            STATUS:       read_data = status;
            RESULTS:      read_data = results;
            CODES:        read_data = codes;
            default:      read_data = 16'd0;
        endcase
endmodule
