module drive_derate (clk, a, en, y);
input clk, a, en; output y;
wire q1, n1, n2, q2;
sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
sky130_fd_sc_hd__inv_1 u1 (.A(q1), .Y(n1));
sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(en), .Y(n2));
sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(q2));
sky130_fd_sc_hd__buf_1 u3 (.A(q2), .X(y));
endmodule
