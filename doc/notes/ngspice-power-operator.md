# The power operator in behavioural sources

A stand-in core for the tests of the core DC bench, with a current of v - a v^3 written with the power operator, gave a linearity figure of 4.1 % where 0.79 % was due. The curve was compressive for positive inputs and expansive for negative ones.

ngspice evaluates x^3 in a B-source as |x|^3 here, so the cubic term lost its sign below zero. We write odd powers as products (v*v*v) in every behavioural stand-in, and the figure then matched the known answer.

A braced expression with an exponent, such as {tau*1e12}, inside a B-source expression also came out wrong (a 5 ns lag became a step), while the same value given as a plain parameter worked. The stand-ins take computed values as plain parameters.
