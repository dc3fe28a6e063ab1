// Lap counter of the ring, on vdd_sw
`timescale 1ns / 1ps

module lap_counter (
    input  logic       lap,
    input  logic       clear_n,
    output logic [7:0] count
);

    // Saturate at 255 so that a pulse that never dies reads as full scale
    // instead of wrapping to a small count.
    always_ff @(posedge lap or negedge clear_n) begin
        if (!clear_n)
            count <= 8'd0;
        else if (count != 8'hff)
            count <= count + 8'd1;
    end

endmodule
