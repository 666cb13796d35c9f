// Test top for placing the feltap macro: buffered digital inputs, analog pins straight through
module feltap_top (
    input  wire VREFH,
    input  wire VREFL,
    input  wire IBIAS,
    input  wire D5,
    input  wire D4,
    input  wire D3,
    input  wire D2,
    input  wire D1,
    input  wire D0,
    input  wire TRIM4,
    input  wire TRIM3,
    input  wire TRIM2,
    input  wire TRIM1,
    input  wire TRIM0,
    input  wire PD,
    output wire OUT
);
    wire [5:0] code;
    wire [4:0] word;
    wire power_down;

    sg13g2_buf_1 code_buffer_0 (.A(D0), .X(code[0]));
    sg13g2_buf_1 code_buffer_1 (.A(D1), .X(code[1]));
    sg13g2_buf_1 code_buffer_2 (.A(D2), .X(code[2]));
    sg13g2_buf_1 code_buffer_3 (.A(D3), .X(code[3]));
    sg13g2_buf_1 code_buffer_4 (.A(D4), .X(code[4]));
    sg13g2_buf_1 code_buffer_5 (.A(D5), .X(code[5]));
    sg13g2_buf_1 trim_buffer_0 (.A(TRIM0), .X(word[0]));
    sg13g2_buf_1 trim_buffer_1 (.A(TRIM1), .X(word[1]));
    sg13g2_buf_1 trim_buffer_2 (.A(TRIM2), .X(word[2]));
    sg13g2_buf_1 trim_buffer_3 (.A(TRIM3), .X(word[3]));
    sg13g2_buf_1 trim_buffer_4 (.A(TRIM4), .X(word[4]));
    sg13g2_buf_1 pd_buffer (.A(PD), .X(power_down));

    feltap dac (
        .VREFH(VREFH), .VREFL(VREFL), .IBIAS(IBIAS),
        .D5(code[5]), .D4(code[4]), .D3(code[3]), .D2(code[2]), .D1(code[1]), .D0(code[0]),
        .TRIM4(word[4]), .TRIM3(word[3]), .TRIM2(word[2]), .TRIM1(word[1]), .TRIM0(word[0]),
        .PD(power_down), .OUT(OUT)
    );
endmodule
