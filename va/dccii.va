// dccii: the non-ideal hybrid matrix of the DCCII paper (Section II.C), currents into the terminals
`include "disciplines.vams"
`include "constants.vams"

module dccii_va(y, xp, xn, z, vdd, vss);
  inout y, xp, xn, z, vdd, vss;
  electrical y, xp, xn, z, vdd, vss;
  // x sources, filtered currents and all-pass stages
  electrical sp, sn, bp, bn, ap, an, dp, dn;
  branch (xp, sp) zxp;
  branch (xn, sn) zxn;

  // OPERATING POINT
  parameter real vcm = 0.9;                          // V, y and z at the characterised point
  parameter real vos_p = 0.0;                        // V, Vxp - Vy there, unloaded
  parameter real vos_n = 0.0;                        // V, Vxn - Vy there, unloaded
  parameter real iz0 = 0.0;                          // A, into z with z at vcm
  parameter real idd = 0.0 from [0:inf);             // A, quiescent, vdd to vss
  // Y PORT
  parameter real ry = 1e9 from (0:inf);              // ohm
  parameter real cy = 0.0 from [0:inf);              // F
  // X PORTS
  parameter real beta_p = 1.0;
  parameter real beta_n = 1.0;
  parameter real fb_p = 1e12 from (0:inf);           // Hz, beta's pole
  parameter real fb_n = 1e12 from (0:inf);
  parameter real rx_p = 50.0 from (0:inf);           // ohm
  parameter real rx_n = 50.0 from (0:inf);
  parameter real lx_p = 0.0 from [0:inf);            // H
  parameter real lx_n = 0.0 from [0:inf);
  // Z PORT
  parameter real alpha_p = 1.0;
  parameter real alpha_n = 1.0;
  parameter real fa_p = 1e12 from (0:inf);           // Hz, alpha's pole
  parameter real fa_n = 1e12 from (0:inf);
  parameter real da_p = 0.0 from [0:inf);            // s, alpha's excess delay
  parameter real da_n = 0.0 from [0:inf);
  parameter real rz = 1e9 from (0:inf);              // ohm
  parameter real cz = 0.0 from [0:inf);              // F

  // The filtered x currents live on internal nodes as volts. Scale them to 1 V per uA: at 1 V
  // per A a microampere signal would sit near the simulator's voltage tolerance.
  localparam real iscale = 1e6;

  analog begin
    // Y PORT
    I(y, vss) <+ (V(y, vss) - vcm) / ry + ddt(cy * V(y, vss));

    // X PORTS: beta's pole on the change of Vy, then the source behind Rx and Lx
    I(bp) <+ V(bp) - beta_p * (V(y, vss) - vcm) + ddt(V(bp) / (`M_TWO_PI * fb_p));
    I(bn) <+ V(bn) - beta_n * (V(y, vss) - vcm) + ddt(V(bn) / (`M_TWO_PI * fb_n));
    V(sp, vss) <+ vcm + vos_p + V(bp);
    V(sn, vss) <+ vcm + vos_n + V(bn);
    V(zxp) <+ rx_p * I(zxp) + ddt(lx_p * I(zxp));
    V(zxn) <+ rx_n * I(zxn) + ddt(lx_n * I(zxn));

    // Z PORT: alpha's pole and a first-order all-pass for the excess delay of the z copies
    I(ap) <+ V(ap) - iscale * I(zxp) + ddt(V(ap) / (`M_TWO_PI * fa_p));
    I(an) <+ V(an) - iscale * I(zxn) + ddt(V(an) / (`M_TWO_PI * fa_n));
    I(dp) <+ V(dp) - V(ap) + ddt(0.5 * da_p * V(dp));
    I(dn) <+ V(dn) - V(an) + ddt(0.5 * da_n * V(dn));
    I(z, vss) <+ (alpha_p * (2 * V(dp) - V(ap)) - alpha_n * (2 * V(dn) - V(an))) / iscale
                 + iz0 + (V(z, vss) - vcm) / rz + ddt(cz * V(z, vss));

    // SUPPLY
    I(vdd, vss) <+ idd;
  end
endmodule
