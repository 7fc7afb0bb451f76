* mim capacitors of the converter, each at 1 MHz and at each temperature
{header}
{instances}
.control
set num_threads=1
{analyses}
.endc
.end
