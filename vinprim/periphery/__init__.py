"""Register file periphery"""
