* one mosfet of a model that no file defines
vd d 0 1.8
m1 d d 0 0 vq w=1u l=1u
.end
