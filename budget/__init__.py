class BudgetError(Exception):
    pass
