* includes a file that does not exist: ngspice ends with return code 1 while loading
.include nofile.spice
v1 a 0 1
r1 a 0 1k
.end
