// A delay chain feeding an and-or-invert and a multiplexer, for the Yosys mapping check.
module chain (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire s,
    output wire y,
    output wire z,
    output wire p
);

    wire slow;
    wire slower;

    sky130_fd_sc_hd__dlygate4sd3_1 first (.A(a), .X(slow));
    sky130_fd_sc_hd__dlymetal6s4s_1 second (.A(slow), .X(slower));

    assign y = ~((slower & b) | c);
    assign z = s ? slower : b;
    assign p = a ^ b ^ c;

endmodule
