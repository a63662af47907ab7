* Bench loads of the result pins

* One flip-flop input and a short route on each pin
* 10 fF is the load that the controller's flow puts on its own outputs.
cl_d8 d8 0 10f
cl_d7 d7 0 10f
cl_d6 d6 0 10f
cl_d5 d5 0 10f
cl_d4 d4 0 10f
cl_d3 d3 0 10f
cl_d2 d2 0 10f
cl_d1 d1 0 10f
cl_d0 d0 0 10f
cl_valid valid 0 10f
