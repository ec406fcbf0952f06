// 4-bit input clamp with an even parity bit of the clamped data
module iso_clamp (
    input  wire [3:0] data,
    input  wire       sleep,
    output wire [3:0] clamped,
    output wire       parity
);

    assign clamped = data & {4{~sleep}};
    assign parity  = ^clamped;

endmodule
