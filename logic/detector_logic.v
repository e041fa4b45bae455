// Enable and blanking logic
`timescale 1ns / 1ps

// d_cosim takes the ports in the order the compiled model lists them (build/logic/*_obj_dir/inputs.h), which
// for Verilator puts the edge-sensitive inputs first, so they are declared in that order here
module detector_logic (
    input  wire CK,
    input  wire PD,
    input  wire BIAS_OK,
    input  wire C_A,
    input  wire C_B,
    output wire EN1,
    output wire EN2,
    output wire EN,
    output wire ENB,
    output wire BLANK
);

    wire clear = PD | ~BIAS_OK;
    reg [2:0] count;
    reg done;

    // Saturating count of CK rising edges, held at zero while clear
    always @(posedge CK or posedge clear) begin
        if (clear)
            count <= 3'd0;
        else if (count != 3'd7)
            count <= count + 3'd1;
    end

    // Register the end of blanking at the edge that finds the count at 6 or 7, as the transistor logic does, since
    // a decode of count 7 from the counter's bits can glitch at its steps
    always @(posedge CK or posedge clear) begin
        if (clear)
            done <= 1'b0;
        else
            done <= count[2] & count[1];
    end

    assign EN1 = C_A & ~PD;
    assign EN2 = C_B & ~PD;
    assign EN = EN1 | EN2 | CK;
    assign ENB = ~EN;
    assign BLANK = clear | ~done;

endmodule
