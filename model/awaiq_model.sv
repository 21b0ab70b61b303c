// awaiq real-number model of the output's complex envelope about the LO
//
//   x = i_in + OFFSET_I
//   y = q_in + OFFSET_Q
//   u(v) = v + C3 v^3
//   out = 2 GM ZC (1 + AM dvdd) exp(j PM dvdd) [u(x) + j (1 + GAIN_ERROR) exp(-j PHASE_ERROR) u(y)]
//
// The output voltage is out_re cos(w_lo t) - out_im sin(w_lo t), so an envelope term A exp(j w t)
// is a tone of amplitude |A| at the LO plus w. ZC is taken with one branch alone, which puts half of
// its product into each sideband, hence the factor 2.
//
//   GM               transconductance of one branch, differential output current over input voltage (S)
//   ZC               one branch into the shared load, output at 1025 MHz over baseband current at 25 MHz (Ohm)
//   C3               third-order coefficient relative to the linear term, transconductor and conversion (1/V^2)
//   GAIN_ERROR       Q gain over I gain, minus 1
//   PHASE_ERROR_DEG  I/Q phase error, Q lagging beyond 90 degrees (deg)
//   OFFSET_I         input-referred offset of the I channel (V)
//   OFFSET_Q         input-referred offset of the Q channel (V)
//   AM               relative gain change per volt of vdd ripple at 62.5 MHz (1/V)
//   PM               output phase change per volt of vdd ripple at 62.5 MHz (rad/V)
//
// i_in and q_in are the differential baseband voltages at the pins, dvdd is vdd minus its nominal.

module awaiq_model #(
  parameter real GM,
  parameter real ZC,
  parameter real C3,
  parameter real GAIN_ERROR,
  parameter real PHASE_ERROR_DEG,
  parameter real OFFSET_I,
  parameter real OFFSET_Q,
  parameter real AM,
  parameter real PM
) (
  input real i_in,
  input real q_in,
  input real dvdd,
  output real out_re,
  output real out_im
);
  localparam real PI = 3.14159265358979323846;
  localparam real PHASE_ERROR = PHASE_ERROR_DEG * PI / 180.0;

  real x, y, u_x, u_y;
  real sum_re, sum_im;
  real magnitude, phase;

  // transconductors
  assign x = i_in + OFFSET_I;
  assign y = q_in + OFFSET_Q;
  assign u_x = x + C3 * x * x * x;
  assign u_y = y + C3 * y * y * y;

  // quadrature sum, j exp(-j phi) = sin(phi) + j cos(phi)
  assign sum_re = u_x + (1.0 + GAIN_ERROR) * $sin(PHASE_ERROR) * u_y;
  assign sum_im = (1.0 + GAIN_ERROR) * $cos(PHASE_ERROR) * u_y;

  // supply sensitivity
  assign magnitude = 2.0 * GM * ZC * (1.0 + AM * dvdd);
  assign phase = PM * dvdd;

  assign out_re = magnitude * ($cos(phase) * sum_re - $sin(phase) * sum_im);
  assign out_im = magnitude * ($sin(phase) * sum_re + $cos(phase) * sum_im);
endmodule
