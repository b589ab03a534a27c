// Behavioural model of pa_driver at its carrier: admittances, AM-AM, AM-PM and supply current follow the input envelope and the supply.
`include "disciplines.vams"
`include "constants.vams"

module pa_driver_va(rfin, rfout, vdd, vss, iref, pd);
    inout rfin, rfout, vdd, vss, iref, pd;
    electrical rfin, rfout, vdd, vss, iref, pd;
    electrical quadrature, settled, enabled, supply;    // states in volts
    electrical decoupling;

    // CARRIER
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real amax = 1.2 from (0:inf);     // largest fitted envelope at rfin, V; the fits hold beyond it
    parameter real tauq = 5e-9 from (0:inf);    // leak of the quadrature integrator

    // INPUT ADMITTANCE: POLYNOMIALS IN THE ENVELOPE
    parameter real g11_0 = 1e-3;
    parameter real g11_1 = 0;
    parameter real g11_2 = 0;
    parameter real g11_3 = 0;
    parameter real g11_4 = 0;
    parameter real c11_0 = 0.4e-12;
    parameter real c11_1 = 0;
    parameter real c11_2 = 0;
    parameter real c11_3 = 0;
    parameter real c11_4 = 0;

    // OUTPUT AND SUPPLY ADMITTANCES, SMALL SIGNAL
    // The output swing is taken against the supply pin, which is AC ground in use, so that no conductance carries
    // bias current.
    parameter real g12 = 0;                     // reverse
    parameter real c12 = 0;
    parameter real g22 = 0.65e-3 from [0:inf);  // output, rfout to vdd
    parameter real c22 = 0.63e-12 from [0:inf);
    parameter real g32 = 0;                     // output swing to supply pin current, beyond g22 and c22
    parameter real c32 = 0;
    parameter real r33 = 17 from (0:inf);       // supply pin: decoupling in series with its resistance
    parameter real c33 = 7e-12 from (0:inf);

    // SUPPLY PIN SHARE OF THE FORWARD CURRENT
    // The cascode gate bypass returns part of the forward current through vdd. The share moves from its small-drive
    // value to its large-drive value about the envelope a31.
    parameter real k31_re0 = 0;
    parameter real k31_im0 = 0;
    parameter real k31_re1 = 0;
    parameter real k31_im1 = 0;
    parameter real a31 = 0.2 from (0:inf);

    // AM-AM
    // Below the knee the transadmittance follows a polynomial in the envelope that is held beyond amax. The knee's
    // order is stated, not fitted, because the fit's staircase ends below compression.
    parameter real gm = 35e-3 from [0:inf);     // forward transadmittance at small drive
    parameter real soft1 = 0;                   // relative change per volt of envelope
    parameter real soft2 = 0;                   // per volt squared
    parameter real asat = 0.55 from (0:inf);    // envelope at compression, V
    parameter real smooth = 2.5 from (0:inf);   // order of the compression knee

    // AM-PM
    parameter real theta21 = -45;               // angle of the transadmittance at small drive, degrees
    parameter real phimax = 0;                  // phase that the drive adds once it is well above aphi, degrees
    parameter real aphi = 0.2 from (0:inf);
    parameter real phi2 = 0;                    // further phase at the envelope amax, degrees

    // SUPPLY CURRENT
    parameter real iq = 2.3e-3 from [0:inf);    // collector path at rfout, no RF
    parameter real ib = 0.4e-3 from [0:inf);    // bias circuits at vdd, no RF
    parameter real irect = 13e-3 from [0:inf); // rectified collector current at full drive
    parameter real arect = 0.5 from (0:inf);
    parameter real order = 1.5 from (0:inf);
    parameter real sharp = 2 from (0:inf);
    parameter real kb = 0;                      // bias circuit current per rectified collector current
    parameter real tau = 10e-9 from (0:inf);    // adaptive bias loop
    parameter real overshoot = 0;               // share of a current step that the loop adds before it settles

    // SUPPLY
    // The drive at compression scales with the supply less vknee. gm and the currents scale about vfit, the supply
    // of the fit, each by 1 + k dv + k2 dv^2. The supply is taken through a low-pass, so the RF ripple on the vdd pin
    // does not move them.
    parameter real vfit = 2.5 from (0:inf);
    parameter real taus = 5e-9 from (0:inf);
    parameter real vknee = 0 from [0:inf);
    parameter real kgm = 0;                     // gm
    parameter real kgm2 = 0;
    parameter real kiq = 0;                     // iq
    parameter real kiq2 = 0;
    parameter real kib = 0;                     // ib
    parameter real kib2 = 0;
    parameter real kirect = 0;                  // irect
    parameter real kirect2 = 0;

    // REFERENCE AND POWER-DOWN
    parameter real vref = 1.1 from (0:inf);     // iref pin at the reference current iref0
    parameter real iref0 = 50e-6 from (0:inf);
    parameter real tauen = 60e-9 from (0:inf);  // enable; set from the settle bench, not fitted
    parameter real vpdslope = 0.05 from (0:inf);

    real omega, wq, lead, lag, vin, vquad, envelope, a, y, gain, phase, psi;
    real g11, c11, drive, drive_settled, irf, on, w, kre, kim, swing;
    real dv, gm_v, asat_v, iq_v, ib_v, irect_v, knee, settled_knee;

    analog function real scaled;
        input change, linear, square;
        real change, linear, square;
        begin
            scaled = max(1 + change * (linear + square * change), 0.1);
        end
    endfunction

    analog function real rectified;
        input envelope, irect, arect, order, sharp;
        real envelope, irect, arect, order, sharp, y;
        begin
            y = pow(envelope / arect, order);
            rectified = irect * y / pow(1 + pow(y, sharp), 1 / sharp);
        end
    endfunction

    analog begin
        omega = 2 * `M_PI * f0;

        // ENVELOPE FROM THE QUADRATURE
        // A leaky integrator gives the quadrature, because ddt(vin) / omega inside the nonlinear terms stalls the
        // first time steps. Its lead and lag at f0 are taken out exactly, so vquad equals ddt(vin) / omega at f0.
        vin = V(rfin, vss);
        wq = omega * tauq;
        I(quadrature) <+ V(quadrature) + wq * vin;
        I(quadrature) <+ tauq * ddt(V(quadrature));
        lead = -wq / (1 + wq * wq);
        lag = wq * wq / (1 + wq * wq);
        vquad = (V(quadrature) - lead * vin) / lag;
        envelope = sqrt(vin * vin + vquad * vquad + 1e-18);
        a = min(envelope, amax);

        // SUPPLY SCALING
        I(supply) <+ V(supply) - V(vdd, vss);
        I(supply) <+ taus * ddt(V(supply));
        dv = V(supply) - vfit;
        gm_v = gm * scaled(dv, kgm, kgm2);
        asat_v = asat * max(V(supply) - vknee, 0.05) / max(vfit - vknee, 0.05);
        iq_v = iq * max(1 + dv * (kiq + kiq2 * dv), 0);
        ib_v = ib * max(1 + dv * (kib + kib2 * dv), 0);
        irect_v = irect * max(1 + dv * (kirect + kirect2 * dv), 0);

        // BIAS LOOP AND ENABLE
        I(settled) <+ V(settled) - envelope;
        I(settled) <+ tau * ddt(V(settled));
        I(enabled) <+ V(enabled) - 1 / (1 + exp((V(pd, vss) - 0.5 * V(vdd, vss)) / vpdslope));
        I(enabled) <+ tauen * ddt(V(enabled));
        on = max(V(enabled), 0);

        // INPUT
        swing = V(rfout, vdd);
        g11 = g11_0 + a * (g11_1 + a * (g11_2 + a * (g11_3 + a * g11_4)));
        c11 = c11_0 + a * (c11_1 + a * (c11_2 + a * (c11_3 + a * c11_4)));
        I(rfin, vss) <+ g11 * vin + ddt(c11 * vin);
        I(rfin, vss) <+ g12 * swing + c12 * ddt(swing);

        // FORWARD
        knee = pow(1 + pow(envelope / asat_v, 2 * smooth), 1 / (2 * smooth));
        settled_knee = pow(1 + pow(max(V(settled), 0) / asat_v, 2 * smooth), 1 / (2 * smooth));
        gain = gm_v * (1 + a * (soft1 + a * soft2)) / knee;
        y = (envelope / aphi) * (envelope / aphi);
        phase = theta21 + phimax * y / (1 + y) + phi2 * (a / amax) * (a / amax);
        psi = phase * `M_PI / 180;
        I(rfout, vss) <+ on * gain * (vin * cos(psi) + vquad * sin(psi));
        w = 1 / (1 + (a / a31) * (a / a31));
        kre = k31_re1 + (k31_re0 - k31_re1) * w;
        kim = k31_im1 + (k31_im0 - k31_im1) * w;
        I(vdd, vss) <+ on * gain * ((kre * cos(psi) - kim * sin(psi)) * vin + (kre * sin(psi) + kim * cos(psi)) * vquad);

        // OUTPUT AND SUPPLY PIN
        I(rfout, vdd) <+ g22 * swing + c22 * ddt(swing);
        I(vdd, vss) <+ g32 * swing + c32 * ddt(swing);
        I(vdd, decoupling) <+ V(vdd, decoupling) / r33;
        I(decoupling, vss) <+ c33 * ddt(V(decoupling, vss));

        // SUPPLY CURRENT
        // Rectification follows the compressed envelope at once. The loop first adds overshoot times the change, then settles
        // with tau.
        drive = rectified(envelope / knee, irect_v, arect, order, sharp);
        drive_settled = rectified(max(V(settled), 0) / settled_knee, irect_v, arect, order, sharp);
        irf = drive + overshoot * (drive - drive_settled);
        I(rfout, vss) <+ on * (iq_v + irf);
        I(vdd, vss) <+ on * (ib_v + kb * irf);

        // REFERENCE
        I(iref, vss) <+ iref0 * V(iref, vss) / vref;
    end
endmodule
