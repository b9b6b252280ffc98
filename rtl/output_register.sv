// -----------------------------------------------------------------------------
// output_register.sv    Stage codes aligned into one word
// -----------------------------------------------------------------------------

module output_register (
    input  logic       CK,
    input  logic       RESETB,
    input  logic       LAT1,
    input  logic [1:0] D1, D2,
    output logic [3:0] DOUT,
    output logic       DCLK
);

    logic [1:0] d1_held;

    // Every register takes the CK fall, 25 ns inside both code windows: D1
    // is held from LAT1 through Q2, and D2 of the same sample through the
    // next Q1, where LAT1 is low. DOUT changes two CK periods after the
    // sample's Q3P fall, and DCLK rises one period later, mid-word.
    // RESETB here is the control's synchronised reset, released on the CK
    // rise that starts the first Q1, so one word comes before the first
    // sample's.
    always_ff @(negedge CK or negedge RESETB) begin
        if (!RESETB) begin
            d1_held <= 2'b01;
            DOUT    <= 4'b0101;
            DCLK    <= 1'b0;
        end else begin
            if (LAT1)
                d1_held <= D1;
            else
                DOUT <= {d1_held, D2};
            DCLK <= LAT1;
        end
    end

endmodule
