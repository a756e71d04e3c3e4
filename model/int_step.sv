// One clock cycle of a switched-capacitor integrator with two-phase settling.

`timescale 1ns/1ps

module int_step (
  input  real  gm,              // input-pair transconductance (S)
  input  real  i0,              // tail current (A)
  input  real  von,             // overdrive, I0/gm (V)
  input  real  a0,              // DC gain (V/V)
  input  real  cc,              // Miller capacitor (F)
  input  real  cpin,
  input  real  cpout,
  input  real  cs1,
  input  real  ci1,
  input  real  cs2,             // next stage sampling capacitor
  input  real  t_usable,        // settling time of the integrating phase (s)
  input  real  t_sample,        // settling time of the sampling phase (s)
  input  real  vos,
  input  real  swing,           // differential output limit (V)
  input  real  vin,             // input held on Cs1 at the end of sampling
  input  real  vdac,            // reference level during integration
  input  real  vo_previous,
  input  real  va_previous,     // summing node at the end of the last sampling phase
  output real  va0_integrate,
  output real  va_integrate,
  output real  vo_integrate,
  output logic slew_integrate,
  output real  va0_sample,
  output real  va_sample,
  output real  vo_sample,
  output logic slew_sample
);

  // The settling equations are those of Section 2 of *Sigma-delta modulator
  // modeling analysis and design*, and the equation and table numbers below
  // are the paper's. Voltages are differential and capacitors are per side.
  // The pair steers gm*Va differentially until |Va - Vos| reaches von, then
  // the whole of I0.

  real ceq_integrate, ceq_sample;
  real beta_integrate, beta_sample;
  real voi_integrate, voi_sample;

  // OUTPUT LIMIT
  // An output past the swing is held at it. The charge that the output cannot take
  // stays on the summing node, so Va is set back to match, Vo = Va/beta + Voi.
  task automatic limit(input real voi, input real beta, inout real va, inout real vo);
    if (vo > swing || vo < -swing) begin
      vo = (vo > 0.0) ? swing : -swing;
      va = (vo - voi) * beta;
    end
  endtask

  // The Miller OTA is treated as the single-stage OTA of the model with Cc as
  // its load, so the settling rate is beta*gm/Cc and the output slews at I0/Cc.
  // The charge sharing at a phase edge still uses the real Cpout (Eqs. 1 and 2).
  task automatic settle(input real va_start, input real voi, input real beta,
                        input real t, output real va_end, output logic slewing);
    real ceq, gbw, sgn, a1, a2, va_inf, va_edge, ratio, t_slew;

    ceq = cc / beta;
    gbw = gm / ceq;
    slewing = 1'b0;

    // SLEWING
    // Only the output conductance depends on Va here, so a1 keeps that term
    // alone and a2 carries I0 against the sign of Va.
    if ((va_start - vos) > von || (vos - va_start) > von) begin
      sgn = (va_start > vos) ? 1.0 : -1.0;
      a1 = -gbw / (a0 * beta);
      a2 = -sgn * i0 / ceq - gbw * voi / a0;
      va_inf = -a2 / a1;
      va_edge = vos + sgn * von;
      ratio = (va_edge - va_inf) / (va_start - va_inf);
      t_slew = (ratio > 0.0 && ratio <= 1.0) ? $ln(ratio) / a1 : t + 1.0;
      if (t_slew >= t) begin
        va_end = va_inf + (va_start - va_inf) * $exp(a1 * t);
        slewing = 1'b1;
        return;
      end
      va_start = va_edge;
      t = t - t_slew;
    end

    // LINEAR SETTLING
    a1 = -gbw * (1.0 + 1.0 / (a0 * beta));
    a2 = gbw * (vos - voi / a0);
    va_inf = -a2 / a1;
    va_end = va_inf + (va_start - va_inf) * $exp(a1 * t);
  endtask

  // Icarus leaves the inputs that only the tasks read out of @*, so an offset
  // that changed alone would not be seen. The list names every input.
  always @(gm, i0, von, a0, cc, cpin, cpout, cs1, ci1, cs2, t_usable, t_sample, vos, swing,
           vin, vdac, vo_previous, va_previous) begin
    real vins;

    // INTEGRATING PHASE
    vins = vin - vdac;
    beta_integrate = ci1 / (cs1 + cpin + ci1);
    ceq_integrate = cs1 + cpin + cpout + (cs1 + cpin) * cpout / ci1;
    va0_integrate = (-vins * cs1 * (ci1 + cpout)
                     + va_previous * (cpin * (ci1 + cpout) + ci1 * cpout))
                    / (ceq_integrate * ci1);
    voi_integrate = vo_previous + vins * cs1 / ci1 - va_previous * (cpin + ci1) / ci1;
    settle(va0_integrate, voi_integrate, beta_integrate, t_usable,
           va_integrate, slew_integrate);

    // Eq. 6 is taken as Vo = Va/Fdc + Voi, the form that the static terms of
    // Table 2 assume.
    vo_integrate = va_integrate / beta_integrate + voi_integrate;
    limit(voi_integrate, beta_integrate, va_integrate, vo_integrate);

    // SAMPLING PHASE
    // Cs2 arrives empty at the output. Its charge balance puts Cpin, not Cpout,
    // in the cross term of Ceq,s, unlike the integrating-phase form of Table 1.
    beta_sample = ci1 / (cpin + ci1);
    ceq_sample = cs2 + cpin + cpout + (cs2 + cpout) * cpin / ci1;
    va0_sample = va_integrate - cs2 * vo_integrate / ceq_sample;
    voi_sample = vo_integrate - va_integrate / beta_sample;
    settle(va0_sample, voi_sample, beta_sample, t_sample,
           va_sample, slew_sample);
    vo_sample = va_sample / beta_sample + voi_sample;
    limit(voi_sample, beta_sample, va_sample, vo_sample);
  end

endmodule
