# Long model records

`make records` runs the model bench at tt and then benches/model_records.py on the model that the bench built in its run folder. The run below was made on commit cbbe812 and took 73 s. Its table, as the script wrote it into build/model_records.md, is the following.

| Figure | Record | 8192 samples | 262144 samples |
|---|---|---|---|
| snr_db | SNR, full-scale 1.34 kHz tone (dB) | 65.53 | 65.53 |
| alias1m_dbfs | alias of a 0.5 V tone near 1 MHz (dBFS) | -46.28 | -46.27 |
| alias5m_dbfs | alias of a 0.5 V tone near 5 MHz (dBFS) | -66.01 | -65.81 |
| dnl_lsb | code density, 1048576 samples, worst DNL | | 0.230 |
| inl_lsb | code density, 1048576 samples, worst INL | | 0.176 |

The long record gives the SNR of the short one to 0.01 dB, so the bench's 8,192 samples are enough for snr_db. The code-density run drives the converter 0.52 V about 1.7 V, slightly beyond its span, so that every code is hit. With an ideal quantiser the DNL and INL left are the counting spread of the histogram (about 160 hits a code near the middle of the span, 0.08 LSB rms) and the channel's noise of about 0.75 LSB rms, which smooths the steps, so they show no error of the model's record path. The SNR stays below the stretch row, as notes/model-snr-wideband-noise.md explains.
