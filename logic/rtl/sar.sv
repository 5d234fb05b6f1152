module sar #(
    parameter int WIDTH = 5,
    parameter int SETTLE = 64,
    parameter logic KEEP = 1'b1
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             tick,
    input  logic             start,
    input  logic             abort,
    input  logic             compare,
    output logic [WIDTH-1:0] code,
    output logic             busy,
    output logic             done,
    output logic             range_fail
);
    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

    logic [$clog2(WIDTH+1)-1:0] bit_index;
    logic [COUNT_WIDTH-1:0] count;
    logic end_check;
    logic keep;
    logic [WIDTH-1:0] decided;

    // the present trial bit, kept or cleared
    assign keep = (compare == KEEP);
    assign decided = keep ? code : (code & ~(WIDTH'(1) << bit_index));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            bit_index <= '0;
            count <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            range_fail <= 1'b0;
            end_check <= 1'b0;
        end else if (tick) begin
            if (abort) begin
                busy <= 1'b0;
                done <= 1'b0;
                end_check <= 1'b0;
            end else if (start) begin
                code <= WIDTH'(1) << (WIDTH - 1);
                bit_index <= WIDTH - 1;
                count <= COUNT_WIDTH'(SETTLE);
                busy <= 1'b1;
                done <= 1'b0;
                range_fail <= 1'b0;
                end_check <= 1'b0;
            end else if (busy) begin
                if (count != 0) begin
                    count <= count - 1'b1;
                end else if (end_check) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    range_fail <= !keep;
                end else begin
                    if (bit_index != 0) begin
                        bit_index <= bit_index - 1'b1;
                        code <= decided | (WIDTH'(1) << (bit_index - 1'b1));
                        count <= COUNT_WIDTH'(SETTLE);
                    end else if (decided == '0) begin
                        // code 0 is compared once more, because a comparator that never
                        // changed over the range must fail rather than give code 0
                        code <= '0;
                        end_check <= 1'b1;
                        count <= COUNT_WIDTH'(SETTLE);
                    end else begin
                        code <= decided;
                        busy <= 1'b0;
                        done <= 1'b1;
                        // every trial kept means the target lies beyond the top code
                        range_fail <= (decided == '1);
                    end
                end
            end
        end
endmodule
