ota_noise: output noise of ota_buf, 10 Hz to 100 kHz
* ----------------------------------------------------------------
* ota_noise.sp  ota_buf integrated output noise
* ----------------------------------------------------------------

* ================================================================
* Supplies and references
* ================================================================
vdd    vdda    0       {vdd}
vcm    vcmsrc  0       1.7
rcm    vcmsrc  vcm     10
ibias  vdda    ib      5u

* ================================================================
* Buffer and load
* ================================================================
* The input is driven straight from the source so that only the
* buffer's own noise reaches out.
vsrc   n1      0       dc 1.7  ac 1
xdut   n1      out     ib      vdda    0       ota_buf

xrout  out     n2      0       sky130_fd_pr__res_high_po_0p69 l=134.8
cmult  n2      vcm     80p
cwire  out     0       0.5p

.control
noise v(out) vsrc dec 20 10 100k

setplot noise1
let vn_1k = onoise_spectrum[40]*1e9
echo "vn_1k_nv = $&vn_1k"

setplot noise2
let vn = onoise_total*1e6
echo "vn_uv = $&vn"
.endc

.end
