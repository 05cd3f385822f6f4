nilquadclock model bench, divider sustained range
* the model bench links header.spice, cells.spice and the divider bench's deck and scripts
* into the run folder; the later .param lines override the deck's own
.include header.spice
.include cells.spice
.include divider.sp
.param span_search=0
.end
