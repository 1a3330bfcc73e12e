// Isolation test design

module isolation (
    input  wire data,
    input  wire sleep,
    output wire isolated,
    output wire buffered,
    output wire inverted
);

    // Clamp the data low while asleep
    assign isolated = data & ~sleep;

    // Pass and invert the data
    assign buffered = data;
    assign inverted = ~data;

endmodule
