# a plan with comments only
