// ----------------------------------------------------------------------------
// va_garbled.va  Verilog-A module with an unclosed analog block
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module va_garbled(A, B);
    inout A, B;
    electrical A, B;
    analog begin
        I(A, B) <+ V(A, B) / ;
endmodule
