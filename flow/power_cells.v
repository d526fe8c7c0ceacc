// Sequential cells for the activity simulation, with a clock-to-output delay so that a zero-delay clock tree cannot race the data.
`timescale 1ps/1fs

module DFFASRHQNx1_ASAP7_75t_R (output reg QN, input D, input RESETN, input SETN, input CLK);
    always @(posedge CLK or negedge RESETN or negedge SETN)
        if (!RESETN)    QN <= #5 1'b1;
        else if (!SETN) QN <= #5 1'b0;
        else            QN <= #5 ~D;
endmodule

module DFFHQNx1_ASAP7_75t_R (output reg QN, input D, input CLK);
    always @(posedge CLK) QN <= #5 ~D;
endmodule

module DFFHQNx2_ASAP7_75t_R (output reg QN, input D, input CLK);
    always @(posedge CLK) QN <= #5 ~D;
endmodule

module DFFHQNx3_ASAP7_75t_R (output reg QN, input D, input CLK);
    always @(posedge CLK) QN <= #5 ~D;
endmodule

// Clock gates: the enable passes while the clock is low and is held while it is high.

module ICGx1_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx2_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx2p67DC_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx3_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx4DC_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx4_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx5_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx5p33DC_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx6p67DC_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule

module ICGx8DC_ASAP7_75t_R (output GCLK, output IQ, input ENA, input SE, input CLK);
    reg enable;
    always @(CLK or ENA or SE) if (!CLK) enable <= ENA | SE;
    assign IQ = enable;
    assign GCLK = CLK & enable;
endmodule
