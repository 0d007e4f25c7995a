Noise step whose analysis fails

vin in 0 dc 0 ac 1
rin in out 1k
cout out 0 1p

.control
foreach code 0 16 31
  echo "code = $code"
  echo "vx_az_v = 0.78"
  noise v(out) vmissing dec 10 1k 1g
  let az_noise_na = 1e9*onoise_total
  echo "az_noise_na = $&az_noise_na"
  setplot previous
end
.endc
.end
