* A deliberately broken deck: it instantiates a subcircuit that does not exist.
Xbad a b nosuchcell
V1 a 0 1
.control
op
echo "@@ v $&v(b)"
echo "@@ done 1"
.endc
