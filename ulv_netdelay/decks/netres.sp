* resistor values of {title}
{header}
.temp {temp}
.option reltol=1e-6
{models}
{devices}
.control
op
{points}
.endc
.end
