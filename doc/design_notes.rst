Design notes
============

SNDR reads high when quantization noise dominates
-------------------------------------------------

``sndr_db`` leaves the signal's window lobe (six bins each side with a Kaiser window of beta 18) out of the noise. A second-order three-level loop with no circuit noise puts signal-dependent quantization noise within about 50 Hz of the tone, so a noiseless record read 0 to 11 dB above a whole-band reference. With white input noise at about 75 dB SNDR the two agree within 0.1 dB. The fix, still to be made, is to fit and subtract the sine before summing the in-band noise. Until then a figure above about 85 dB from ``sndr_db`` is not trusted.

The 4-term Blackman-Harris window was not used, because its summed sidelobes limit a pure sine to 87 to 98 dB.

VALID over a held integrator at power-up
----------------------------------------

With EN high from t = 0 and the flops starting in random states, VALID gated by EN alone could be high over a held integrator before the first clock edge. VALID is now also gated by the released integrator and by BIAS_EN, and INT_HOLD is forced high while the registered BIAS_EN is low. The logic bench checks at every half nanosecond that VALID implies a released integrator and an open bias.
