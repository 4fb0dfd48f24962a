# False operating point of the closed loop

The first fullscale run converged to gbus = −0.96 V with 1.5 mA drawn from vdda, a solution that no real circuit has. The res_xhigh_po model and the high-gain loop let the operating-point solver settle on it from its default start.

Every static bench now sets `.nodeset` on gbus and rep near their working values (0.8 V), and every bench writes its node voltages to op.txt, which `benches/op_post.py` holds to 0 … vdd with 0.1 V to spare. With the nodeset the loop converges to gbus = 0.81 V at tt.
