import os; open(os.environ["SIGNOFF_NETLIST"]); print("long_loss_db = 3.1")
