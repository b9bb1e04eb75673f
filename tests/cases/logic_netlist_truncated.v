module mahos_ctrl (clk,
    cmp,
    en,
    hold_rst,
    low_on,
    on_a,
    on_b,
    range_hi,
    ready,
    rst_n);
 input clk;
 input cmp;
 input en;
 output hold_rst;
 output low_on;
 output on_a;
 output on_b;
 input range_hi;
 output ready;
 input rst_n;
