// behavioural divider: moduli 8 to 10, high time in half periods, FBA/FBB/FBC retiming
// din  = {mod[1:0], half[3:0], ck}
// dout = {fba, fbab, fbb, fbbb, fbc}
`timescale 1fs/1fs

module div_beh (
    input  wire [6:0] din,
    output reg  [4:0] dout
);

    parameter integer TCQ = 12000;   // fs, retiming flop clock to output

    wire       ck   = din[0];
    wire [3:0] half = din[4:1];
    wire [1:0] mod  = din[6:5];

    integer count;
    integer halves;
    integer modulus;
    integer high_time;
    integer next_modulus;
    integer next_high_time;
    reg     out;
    reg     fba;
    reg     fbb;
    reg     delayed;

    initial begin
        count = 0;
        halves = 0;
        modulus = 8;
        high_time = 9;
        next_modulus = 8;
        next_high_time = 9;
        out = 0;
        fba = 0;
        fbb = 0;
        delayed = 0;
        dout = 5'b01010;
    end

    // every half period: count, end the high time on either edge, start a cycle on a rising one;
    // the codes are taken at the end of the high time and serve the next cycle
    always @(posedge ck or negedge ck) begin
        if (out) begin
            halves = halves + 1;
            if (halves >= high_time) begin
                out = 0;
                next_modulus = 8 + mod;
                next_high_time = half;
            end
        end
        if (ck) begin
            count = count + 1;
            if (count >= modulus) begin
                count = 0;
                halves = 0;
                out = 1;
                modulus = next_modulus;
                high_time = next_high_time;
            end
        end

        // fbb is fba two half periods later, on the same edge kind
        fbb <= #(TCQ) delayed;
        delayed = fba;
        fba <= #(TCQ) out;
    end

    always @(fba or fbb)
        dout = {fba, ~fba, fbb, ~fbb, fbb};

endmodule
