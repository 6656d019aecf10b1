// Speed-grade writes for the relock run
module relock_driver(in_bits, out_bits);
    // in_bits = {ref, lock}, out_bits = {ratio[1:0], strobe, done}
    input [1:0] in_bits;
    output [3:0] out_bits;

    localparam HOLD = 16;
    localparam STEPS = 12;

    wire clock = in_bits[1];
    wire lock = in_bits[0];
    reg [1:0] ratio;
    reg strobe;
    reg done;
    reg [3:0] step;
    reg [7:0] held;
    reg [1:0] pulse;

    initial begin
        ratio = 2'd3;
        strobe = 1'b0;
        done = 1'b0;
        step = 4'd0;
        held = 8'd0;
        pulse = 2'd0;
    end

    // Visit every ordered pair of the four ratios once, starting from N = 8.
    function [1:0] next_ratio(input [3:0] index);
        case (index)
            4'd0: next_ratio = 2'd0;
            4'd1: next_ratio = 2'd1;
            4'd2: next_ratio = 2'd2;
            4'd3: next_ratio = 2'd3;
            4'd4: next_ratio = 2'd1;
            4'd5: next_ratio = 2'd0;
            4'd6: next_ratio = 2'd2;
            4'd7: next_ratio = 2'd0;
            4'd8: next_ratio = 2'd3;
            4'd9: next_ratio = 2'd2;
            4'd10: next_ratio = 2'd1;
            default: next_ratio = 2'd3;
        endcase
    endfunction

    always @(posedge clock) begin
        // set the ratio a cycle ahead of the strobe
        if (pulse != 2'd0) begin
            pulse <= pulse - 2'd1;
            strobe <= pulse == 2'd2;
        end else if (done || !lock) begin
            held <= 8'd0;
            strobe <= 1'b0;
        end else if (held < HOLD) begin
            held <= held + 8'd1;
        end else if (step == STEPS) begin
            done <= 1'b1;
        end else begin
            ratio <= next_ratio(step);
            step <= step + 4'd1;
            pulse <= 2'd2;
            held <= 8'd0;
        end
    end

    assign out_bits = {ratio, strobe, done};
endmodule
