* divider whose control block writes a vector that does not exist
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
tran 1n 10n
wrdata b.txt v(nosuch)
.endc
.end
