* divider with a clean control block
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
tran 1n 10n
meas tran vb avg v(b) from=0 to=10n
echo "vb_level = $&vb"
wrdata b.txt v(b)
.endc
.end
