// SAR sequencer of the 8-bit converter, with the phases of its switches and comparator.
`default_nettype none

module sar_logic #(
    parameter integer TOP_CELLS = 4,  // top-plate switches to VIN gates, and drivers to VIN gates
    parameter integer VIN_CELLS = 2,  // VIN gates to drivers, and drivers to VIN gates
    parameter integer BIT_CELLS = 2   // a plate's VREF driver to its VSS driver and back
) (
    input  wire       CLK,
    input  wire       START,     // a rising edge requests a conversion; unrelated to CLK
    input  wire       DECISION,  // comparator's OUTP: high keeps the bit on trial
    output reg  [7:0] D,         // result, held from EOC to the next EOC
    output reg        EOC,       // high while D holds the result of the last conversion
    output wire       COMP_CLK,  // comparator clock, high in PHI_B of each bit
    output wire       TOP_B,     // top-plate and replica switches, high opens them
    output wire       SAMPLE,    // VIN gates of all nine bottom-plate cells, NMOS side
    output wire       SAMPLE_B,  // VIN gates, PMOS side
    output wire [7:0] REF_B,     // VREF drivers of bits 7 to 0, low connects the plate to VREF
    output wire [7:0] ZERO,      // VSS drivers of bits 7 to 0, high connects the plate to VSS
    output wire       ZERO_T     // VSS driver of the terminating unit
);

    localparam [4:0] LAST_SAMPLE = 5'd3;
    localparam [4:0] FIRST_BIT = 5'd4;
    localparam [4:0] LAST_BIT = 5'd19;
    localparam [4:0] COPY = 5'd20;

    // START SYNCHRONISER AND EDGE
    reg sync_1, sync_2, start_seen;
    wire start_edge = sync_2 & ~start_seen;

    always @(posedge CLK) begin
        sync_1 <= START;
        sync_2 <= sync_1;
        start_seen <= sync_2;
    end

    // FRAME COUNTER AND PHASES
    reg busy;         // a frame is running
    reg [4:0] count;  // cycle of the frame
    reg track;        // the array tracks VIN
    reg comp_clk;     // PHI_B of a bit
    reg [7:0] pointer;  // one-hot: the bit on trial
    reg [7:0] bits;     // trial and kept bits

    wire in_bits = busy & (count >= FIRST_BIT) & (count <= LAST_BIT);
    wire phase_a = in_bits & ~count[0];
    wire phase_b = in_bits & count[0];

    // A START restarts the frame at any count. There is no reset: a frame left running at
    // power-up wraps round to the copy within 32 cycles, and the block then idles.
    always @(posedge CLK) begin
        if (start_edge) begin
            busy <= 1'b1;
            count <= 5'd0;
            track <= 1'b1;
            comp_clk <= 1'b0;
            EOC <= 1'b0;
        end else if (busy) begin
            count <= count + 5'd1;
            comp_clk <= phase_a;
            if (count == LAST_SAMPLE) begin
                track <= 1'b0;
                pointer <= 8'h80;
            end
            if (phase_b)
                pointer <= pointer >> 1;
            if (count == COPY) begin
                busy <= 1'b0;
                track <= 1'b1;
                D <= bits;
                EOC <= 1'b1;
            end
        end else begin
            track <= 1'b1;
            comp_clk <= 1'b0;
        end
    end

    // BIT REGISTERS
    // While the array tracks, the bits wait with the MSB's trial set, so the drivers take every
    // plate at once when sampling ends. At the end of each PHI_B the bit on trial takes the
    // decision and the next bit's trial is set. A START leaves them as they are for a cycle,
    // while the drivers let go.
    always @(posedge CLK) begin
        if (!start_edge) begin
            if (track)
                bits <= 8'h80;
            else if (phase_b)
                bits <= (bits & ~pointer) | (pointer & {8{DECISION}}) | (pointer >> 1);
        end
    end

    assign COMP_CLK = comp_clk;

    // BREAK-BEFORE-MAKE
    // Each pair of controls is the AND and the NOR of a register and its copy through delay
    // cells, so both are off for the chain's delay after every change. The tracking register
    // passes two chains in turn, which orders both ends of sampling.
    wire track_late, track_later;
    wire [7:0] bits_late;

    delay_chain #(.CELLS(TOP_CELLS)) u_top_gap (.A(track), .X(track_late));
    delay_chain #(.CELLS(VIN_CELLS)) u_vin_gap (.A(track_late), .X(track_later));

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : g_bit
            delay_chain #(.CELLS(BIT_CELLS)) u_gap (.A(bits[bit_index]), .X(bits_late[bit_index]));
        end
    endgenerate

    wire vin_on = track_late & track_later;
    wire drive = ~(track_late | track_later);

    assign TOP_B = ~track;
    assign SAMPLE = vin_on;
    assign SAMPLE_B = ~vin_on;
    assign REF_B = ~({8{drive}} & bits & bits_late);
    assign ZERO = {8{drive}} & ~(bits | bits_late);
    assign ZERO_T = drive;

endmodule

// The flow keeps these cells by name, and the check on the routed netlist looks for the names.
module delay_chain #(
    parameter integer CELLS = 2
) (
    input  wire A,
    output wire X
);
    wire [CELLS:0] node;
    assign node[0] = A;

    genvar cell_index;
    generate
        for (cell_index = 0; cell_index < CELLS; cell_index = cell_index + 1) begin : g_cell
            (* keep *) sg13g2_dlygate4sd3_1 u_delay (.A(node[cell_index]), .X(node[cell_index + 1]));
        end
    endgenerate

    assign X = node[CELLS];
endmodule

`default_nettype wire
