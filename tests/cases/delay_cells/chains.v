// Parameters of the delay chains, as digital/sar_logic.v declares them.
module sar_logic #(
    parameter integer TOP_CELLS = 2,
    parameter integer VIN_CELLS = 1,
    parameter integer BIT_CELLS = 1
) ();
endmodule
