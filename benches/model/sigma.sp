* Nepreg model block: many copies of one device under the kit's mismatch, each held at the
* device's operating point
.include header.spice
.include instances.spice

.control
set filetype=ascii
option numdgt=12 reltol=1e-6 vntol=1e-9
op
write sigma.raw
.endc
.end
