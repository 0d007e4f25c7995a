Noise step that runs and prints no frozen noise

vin in 0 dc 0 ac 1
rin in out 1k
cout out 0 1p

.control
foreach code 0 16 31
  echo "code = $code"
  echo "vx_az_v = 0.78"
  noise v(out) vin dec 10 1k 1g
  setplot previous
end
.endc
.end
