* differential output noise v(outp, outn) integrated from 100 Hz to 10 GHz, left in
* noise_total (V rms); the deck names a source vnoise as the noise input
noise v(outp,outn) vnoise dec 20 100 10g
let noise_total = onoise_total
