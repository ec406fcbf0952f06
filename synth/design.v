// 4-bit input clamp with an even parity bit of the clamped data, and the
// last awake data held in latches while the block sleeps
module iso_clamp (
    input  wire [3:0] data,
    input  wire       sleep,
    output wire [3:0] clamped,
    output wire       parity,
    output reg  [3:0] held
);

    assign clamped = data & {4{~sleep}};
    assign parity  = ^clamped;

    // transparent while awake
    always @(*)
        if (!sleep)
            held = data;

endmodule
