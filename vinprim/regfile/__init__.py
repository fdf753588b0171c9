"""Register file"""
