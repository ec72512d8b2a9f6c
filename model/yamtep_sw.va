// One side of the YAMTEP stacked class-E switch: gate-controlled on-resistance and lossy off-state drain charge.
`include "disciplines.vams"

module yamtep_sw(d, g, s);
  inout d, g, s;
  electrical d, g, s;
  electrical a, b;                       // charge nodes of the two drain branches

  // ON-RESISTANCE, R(vg) = rser + (ron - rser) sp((von - vt) / vs) / sp((vg - vt) / vs)
  // SATURATION, Is(vg) = 1 / (1 / isat + 1 / (kq (wq sp((vg - vq) / wq))^2)): the cascode's limit
  // in series with the gated channel's square law; I = Is tanh(V / (R Is)) (1 + lambda |V|)
  (*type="instance"*) parameter real ron = 2.7 from (0:inf);   // ohm, d to s with the gate at von
  (*type="instance"*) parameter real rser = 2.1 from [0:inf);  // ohm, the part the gate does not set: cascode, straps
  (*type="instance"*) parameter real von = 1.2 from (0:inf);   // V, gate level of the ron run
  (*type="instance"*) parameter real vt = 0.5;                 // V, threshold of the gated channel
  (*type="instance"*) parameter real vs = 0.05 from (0:inf);   // V, width of the turn-on
  (*type="instance"*) parameter real isat = 0.07 from (0:inf); // A, the cascode's saturation current
  (*type="instance"*) parameter real kq = 0.5 from (0:inf);    // A/V^2, the gated channel's square law
  (*type="instance"*) parameter real vq = 0.5;                 // V
  (*type="instance"*) parameter real wq = 0.05 from (0:inf);   // V
  (*type="instance"*) parameter real lambda = 0.2 from [0:inf); // 1/V, slope in saturation
  (*type="instance"*) parameter real goff = 1e-9 from [0:inf); // S, off-state leakage

  // DRAIN CHARGE
  // Shunt capacitor and cascode drain, Q0 = c0 V + c1 V^2 / 2, reached through r0
  (*type="instance"*) parameter real c0 = 5.3e-12 from [0:inf); // F
  (*type="instance"*) parameter real c1 = 0;                     // F/V
  (*type="instance"*) parameter real r0 = 1 from (0:inf);       // ohm
  // Mid-node and channel charge below the cascode's knee, C = cx / (1 + exp((V - vk) / vw)),
  // reached through the cascode's channel, rx
  (*type="instance"*) parameter real cx = 5e-12 from [0:inf);   // F
  (*type="instance"*) parameter real vk = 0.5;                   // V
  (*type="instance"*) parameter real vw = 0.03 from (0:inf);    // V
  (*type="instance"*) parameter real rx = 30 from (0:inf);      // ohm

  real vds, vgs, channel, square, limit, va, vb;

  // ln(1 + exp(x)) without overflow
  analog function real softplus;
    input x;
    real x;
    begin
      softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    end
  endfunction

  analog begin
    vds = V(d, s);
    vgs = V(g, s);
    va = V(a, s);
    vb = V(b, s);

    // ON-RESISTANCE
    channel = (ron - rser) * softplus((von - vt) / vs)
            / (softplus((vgs - vt) / vs) + 1e-15);
    square = wq * softplus((vgs - vq) / wq);
    limit = 1.0 / (1.0 / isat + 1.0 / (kq * square * square + 1e-15));
    I(d, s) <+ limit * tanh(vds / ((rser + channel) * limit)) * (1.0 + lambda * abs(vds)) + goff * vds;

    // DRAIN CHARGE
    I(d, a) <+ V(d, a) / r0;
    I(a, s) <+ ddt(c0 * va + 0.5 * c1 * va * va);
    I(d, b) <+ V(d, b) / rx;
    I(b, s) <+ ddt(cx * (vb - vw * softplus((vb - vk) / vw) + vw * softplus(-vk / vw)));
  end
endmodule
