// Isolation test design

module isolation (
    input  wire data,
    input  wire sleep,
    output wire isolated,
    output wire buffered,
    output wire inverted,
    output reg  held
);

    // Clamp the data low while asleep
    assign isolated = data & ~sleep;

    // Pass and invert the data
    assign buffered = data;
    assign inverted = ~data;

    // Hold the last awake data while asleep
    always @*
        if (!sleep)
            held = data;

endmodule
