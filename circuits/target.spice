* ----------------------------------------------------------------------------
* target.spice  Datasheet target of the reference output
* ----------------------------------------------------------------------------
* The typical untrimmed output at mid code and 27 C, fixed once. Every bench and
* the trim search read it from here.

.param vref_target = 1.0421
