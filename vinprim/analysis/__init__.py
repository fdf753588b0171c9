"""Analysis of the paper's equations"""
