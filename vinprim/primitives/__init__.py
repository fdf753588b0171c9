"""Layout primitives"""
