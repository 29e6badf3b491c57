* a deck that runs without the kit
v1 a 0 1
r1 a 0 1k
.control
op
echo "char_end = 1"
.endc
.end
