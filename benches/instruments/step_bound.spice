.model fine_step step_bound bound=50p
